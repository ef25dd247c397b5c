* Channel under trim: supplies, tester clock and reset, the search in Icarus,
* the macro and its SiPM load. The bench gives START and the wanted range
* RANGE_SRC as core register outputs, and TARGET through the pad resistance.
* SEL is the node that the comparator reads.

.subckt channel_rig target_src start range_src out done busy out_of_range sel half cmp_en

* SUPPLIES AND REFERENCE PADS
Xsupplies vddh vdd vrefh vrefl supplies

* TARGET PAD
Rtarget target_src target 1k
Ctarget target 0 2p

* TESTER CLOCK AND RESET
Vclk clk 0 pulse(0 {vdd} 1u 2n 2n 2u 4u)
Vrst rst_n 0 pwl(0 0 14u 0 14.01u {vdd})

* LOGIC, MACRO AND LOAD
Xtrim vdd 0 clk rst_n start cmp range_src c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk busy done out_of_range range cmp_en
+ trim_logic
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en sel sel venbia_open
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm
.ends channel_rig
