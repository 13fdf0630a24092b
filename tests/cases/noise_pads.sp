* Resistive two-ports whose noise figure is known in closed form, for the noise-figure check.
* Ports as blolad's (rfin rfin_lb rfout iref band vdd vss vssin vssin_lb); the _lb forms put the
* network at rfin_lb, with rfin left open, for the low band; the other pins are unconnected here.
* With the source at T0 = 290 K, the network at T and a noiseless load:

* Matched 50-ohm T pad, voltage ratio k = 1/2 (power loss L = 4, 6.02 dB):
* series Z0*(1-k)/(1+k) = 50/3 ohm, shunt 2*Z0*k/(1-k^2) = 200/3 ohm. F = 1 + (L - 1)*T/T0.
.subckt tpad6 p1 p3 p2 iref band vdd vss vssin vssin_lb
Ra p1 m {50/3}
Rb m vss {200/3}
Rc m p2 {50/3}
.ends tpad6

* A 50-ohm series resistor R between the ports: F = 1 + (R/Rs)*T/T0.
.subckt series50 p1 p3 p2 iref band vdd vss vssin vssin_lb
Rser p1 p2 50
.ends series50

* A plain thru: only the source is noisy, so F = 1 (0 dB) whatever T is; it shows the source's
* own temperature alone.
.subckt thru p1 p3 p2 iref band vdd vss vssin vssin_lb
Vthru p1 p2 0
.ends thru

* The same at rfin_lb.
.subckt tpad6_lb p1 p3 p2 iref band vdd vss vssin vssin_lb
Xpad p3 p1 p2 iref band vdd vss vssin vssin_lb tpad6
.ends tpad6_lb

.subckt series50_lb p1 p3 p2 iref band vdd vss vssin vssin_lb
Xser p3 p1 p2 iref band vdd vss vssin vssin_lb series50
.ends series50_lb
