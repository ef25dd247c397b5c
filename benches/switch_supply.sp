Switch supply release thresholds and rail ramp

* VDDH rises first and stays up, then VDD ramps up and down slowly, so the
* VDD threshold is read with both hysteresis states. A nine-shifter load
* sits on the rails.
Vvddh vddh 0 pwl(0 0 0.2u {vddh})
Vvdd vdd_src 0 pwl(0 0 1u 0 41u {vdd} 81u 0)
Rvdd vdd_src vdd 100

* BIAS AND SWITCH SUPPLY
XBIAS vddh 0 vlim ibuf icmp bias
XIBUF ibuf ibuf vddh vddh sg13_hv_pmos w=20u l=1u
XICMP icmp icmp vddh vddh sg13_hv_pmos w=8u l=2u
XWLIM vlim 0 cparasitic c=150f
XSUP vddh vdd 0 vlim vsw vswb switch_supply
XWSW vsw 0 cparasitic c=150f
XWSWB vswb 0 cparasitic c=150f

* SHIFTER LOAD
XLS0 vddh vdd 0 0 vlim vsw vswb h0 hb0 l0 level_shifter
XLS1 vddh vdd 0 0 vlim vsw vswb h1 hb1 l1 level_shifter
XLS2 vddh vdd 0 0 vlim vsw vswb h2 hb2 l2 level_shifter
XLS3 vddh vdd 0 0 vlim vsw vswb h3 hb3 l3 level_shifter
XLS4 vddh vdd 0 0 vlim vsw vswb h4 hb4 l4 level_shifter
XLS5 vddh vdd 0 0 vlim vsw vswb h5 hb5 l5 level_shifter
XLS6 vddh vdd 0 0 vlim vsw vswb h6 hb6 l6 level_shifter
XLS7 vddh vdd 0 0 vlim vsw vswb h7 hb7 l7 level_shifter
XLS8 vddh vdd 0 0 vlim vsw vswb h8 hb8 l8 level_shifter

.csparam high={vddh}
.csparam core={vdd}

.control
set num_threads=1
option klu
save v(vdd) v(vsw) v(vswb)
tran 50n 81u

* VDD AT RELEASE AND AT HOLD
* The core supply rises at 30 mV/us, so its value at each rail crossing is
* read from the time.
let half = high/2
meas tran released when v(vsw)=$&half rise=1
meas tran held when v(vsw)=$&half fall=1
meas tran rail_low when v(vsw)=0.3 rise=1
meas tran footer_done when v(vswb)=0.3 fall=1
let vdd_release_v = (released - 1u)/40u*core
let vdd_hold_v = (81u - held)/40u*core
let rail_ramp_us = 1e6*(footer_done - rail_low)
echo "vdd_release_v = $&vdd_release_v"
echo "vdd_hold_v = $&vdd_hold_v"
echo "rail_ramp_us = $&rail_ramp_us"
.endc

.end
