* band: the band pin, driven from the deck's parameter band (0 main, 1 low) through a CMOS
* driver's 1 kohm. With band_ramp = 1 it rises with the supply's 100 ns ramp, else it is at its
* level from the operating point on. band.txt tells the posts which band the run selected.
.param band=0 band_ramp=0
.csparam band_sel={band}
Vband eband 0 pwl(0 {band*vdd*(1-band_ramp)} 100n {band*vdd})
Rband eband band 1k
