* Channel under trim: supplies, tester clock and start, the search in Icarus,
* the macro and its SiPM load. Starts come every 100 us from 20 us on, and
* TARGET is applied by the bench through the pad resistance.

.subckt channel_rig target_src out done busy out_of_range tap half

* SUPPLIES AND REFERENCE PADS
Xsupplies vddh vdd vrefh vrefl supplies

* TARGET PAD
Rtarget target_src target 1k
Ctarget target 0 2p

* TESTER CLOCK, RESET AND START
Vclk clk 0 pulse(0 {vdd} 1u 2n 2n 2u 4u)
Vrst rst_n 0 pwl(0 0 14u 0 14.01u {vdd})
Vstart start 0 pulse(0 {vdd} 20u 2n 2n 8u 100u)

* LOGIC, MACRO AND LOAD
Xtrim vdd 0 clk rst_n start cmp c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk busy done out_of_range trim_logic
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out tap tap venbia_open
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm
.ends channel_rig
