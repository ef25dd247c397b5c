Switch supply release thresholds and rail ramp

* Both supplies start up, so every shifter latch has settled in the operating
* point. VDD then ramps down and up slowly, which reads the VDD threshold in
* both hysteresis states. VDDH then drops and ramps up slowly with VDD up,
* which reads the VDDH threshold. A nine-shifter load sits on the rails.
* Starting from zero supplies instead left the latches to resolve on the
* slow VDD ramp, and one slow mismatch sample in three to seven stopped
* there, or on the first VDDH rise, with "timestep too small" at VDD.
Vvddh vddh 0 pwl(0 {vddh} 81u {vddh} 82u 0 84u 0 124u {vddh})
Vvdd vdd_src 0 pwl(0 {vdd} 1u {vdd} 41u 0 81u {vdd})
Rvdd vdd_src vdd 0.5
Cvdd vdd 0 1n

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
save v(vdd) v(vddh) v(vsw) v(vswb)
tran 50n 124u

* RAILS UP AT THE START
meas tran rail_start find v(vsw) at=0.5u
if rail_start lt 0.9*high
  echo "switch rails not up in the operating point"
  quit 1
end

* VDD AT HOLD AND AT RELEASE
* The core supply moves at 27 to 33 mV/us, so its value at each rail
* crossing is read from the time.
let half = high/2
meas tran held when v(vsw)=$&half fall=1
meas tran released when v(vsw)=$&half rise=1
meas tran rail_low when v(vsw)=0.3 rise=1
meas tran footer_done when v(vswb)=0.3 fall=1
let vdd_hold_v = (41u - held)/40u*core
let vdd_release_v = (released - 41u)/40u*core
let rail_ramp_us = 1e6*(footer_done - rail_low)

* VDDH AT RELEASE
* The rail follows VDDH once released, so it is compared with half of VDDH.
* It crosses about 0.5 us after the sense trips, which reads about 40 mV
* above the trip point at this ramp.
let rail_margin = v(vsw) - v(vddh)/2
meas tran vddh_at_release find v(vddh) when rail_margin=0 rise=1 from=84u
echo "vdd_release_v = $&vdd_release_v"
echo "vdd_hold_v = $&vdd_hold_v"
echo "rail_ramp_us = $&rail_ramp_us"
echo "vddh_release_v = $&vddh_at_release"
.endc

.end
