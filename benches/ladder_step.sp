Ladder alone, mid-scale carry from code 127 to 128

.include $ROOT/spice/sizes.spice
.include $ROOT/spice/ladder.spice
.param carry=2u
.param gap=2n
.param edge=1n
.csparam carry={carry}

* Drive of one section's switch gates, from state before to state after.
* Opening edges come first and closing edges gap later, as the shifters'
* break-before-make drive does. Each gate sees the driver's 1 kOhm.
.subckt section_drive h hb l before=0 after=0
Vh hs 0 pwl(0 {before*vddh} {carry+gap*after} {before*vddh} {carry+gap*after+edge} {after*vddh})
Vhb hbs 0 pwl(0 {(1-before)*vddh} {carry+gap*after} {(1-before)*vddh} {carry+gap*after+edge} {(1-after)*vddh})
Vl ls 0 pwl(0 {(1-before)*vddh} {carry+gap*(1-after)} {(1-before)*vddh} {carry+gap*(1-after)+edge} {(1-after)*vddh})
Rh hs h 1k
Rhb hbs hb 1k
Rl ls l 1k
.ends section_drive

* SUPPLY AND REFERENCE PADS
Vvddh vddh_src 0 {vddh}
Rvddh vddh_src vddh 0.5
Vrefh refh_src 0 1.35
Rrefh refh_src vrefh 10
Vrefl refl_src 0 0.20
Rrefl refl_src vrefl 10

* GATE DRIVE, CODE 127 TO 128, HALF LOW
XD0 h0 hb0 l0 section_drive before=0 after=0
XD1 h1 hb1 l1 section_drive before=1 after=0
XD2 h2 hb2 l2 section_drive before=1 after=0
XD3 h3 hb3 l3 section_drive before=1 after=0
XD4 h4 hb4 l4 section_drive before=1 after=0
XD5 h5 hb5 l5 section_drive before=1 after=0
XD6 h6 hb6 l6 section_drive before=1 after=0
XD7 h7 hb7 l7 section_drive before=1 after=0
XD8 h8 hb8 l8 section_drive before=0 after=1

* LADDER AND BUFFER INPUT
Xdut vddh 0 vrefh vrefl out h0 hb0 l0 h1 hb1 l1 h2 hb2 l2 h3 hb3 l3 h4 hb4 l4 h5 hb5 l5 h6 hb6 l6 h7 hb7 l7 h8 hb8 l8 ladder
XWLAD out 0 cparasitic c=50f                    ; ladder output to the buffer input
XIN vddh out vddh vddh sg13_hv_pmos w=40u l=2u ng=2  ; buffer input device, channel on, so its whole gate loads OUT

.control
set num_threads=1
save v(out) v(vrefh) v(vrefl)
tran 1n 5u

* Levels are read over fixed windows: the last 0.5 us before the carry and before the end.
meas tran before avg v(out) from=1.5u to=2u
meas tran after avg v(out) from=4.5u to=5u
meas tran high avg v(vrefh) from=4.5u to=5u
meas tran low avg v(vrefl) from=4.5u to=5u
let lsb = (high-low)/256
let step = (after-before)/lsb
echo "step_lsb = $&step"

* Settling: the last time point that lies more than 0.05 LSB from the final level.
let outside = abs(v(out)-after) gt 0.05*lsb
let late = outside*time
let settle = 1e9*(vecmax(late)-carry)
echo "settle_ns = $&settle"
.endc
.end
