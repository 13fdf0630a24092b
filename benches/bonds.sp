* bonds: each ground pin of the IP (vss, vssin, vssin_lb) reaches the ports' ground through its
* own bond. lgnd and rgnd are the deck's parameters: 0 by default, 0.1 nH and 50 mohm for the
* ground rows.
.subckt bonds vss vssin vssin_lb
Lgnd vss a {lgnd}
Rgnd a 0 {rgnd}
Lgin vssin b {lgnd}
Rgin b 0 {rgnd}
Lglb vssin_lb c {lgnd}
Rglb c 0 {rgnd}
.ends bonds
