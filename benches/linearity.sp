Venbia linearity, the codes on both sides of every carry with the SiPM load

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/supplies.sp
.param start=12u dwell=2u edge=100p

* Trapezoidal integration. While VDDH passes 0.6 to 1 V the bias start-up node
* swings to -0.3 V, and with gear one sample in 20 stopped there ("timestep too
* small" at vddh). KLU stopped at the same point, and chgtol=1e-16 finished at
* twice the run time. The settled levels agree with gear within 1e-5 LSB.
.option method=trap

* SUPPLIES AND REFERENCE PADS
* The core supply comes up first, so every shifter powers up into its code. With
* both ramps together the nine latches race near VDDH = 1.5 V, and at slow the run
* stopped there with "timestep too small" at vddh.
Xsupplies vddh vdd vrefh vrefl supplies rise=5u high_delay=5u

* TARGET PAD AND STROBE
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Rstrobe cmp_clk 0 200

* CODE
* Codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128 and 255 from start on,
* one dwell each, and two for 15, 31, 63, 127 and 255, which follow a jump of 7 LSB
* or more. tools/linearity.py holds the same sequence and reads each level just
* before the next edge, so the two must change together.
Vb0 s0 0 pwl(0 0
+ {start+1*dwell} 0 {start+1*dwell+edge} {vdd} {start+2*dwell} {vdd} {start+2*dwell+edge} 0
+ {start+3*dwell} 0 {start+3*dwell+edge} {vdd} {start+4*dwell} {vdd} {start+4*dwell+edge} 0
+ {start+5*dwell} 0 {start+5*dwell+edge} {vdd} {start+6*dwell} {vdd} {start+6*dwell+edge} 0
+ {start+7*dwell} 0 {start+7*dwell+edge} {vdd} {start+9*dwell} {vdd} {start+9*dwell+edge} 0
+ {start+10*dwell} 0 {start+10*dwell+edge} {vdd} {start+12*dwell} {vdd} {start+12*dwell+edge} 0
+ {start+13*dwell} 0 {start+13*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd} {start+18*dwell} {vdd} {start+18*dwell+edge} 0
+ {start+19*dwell} 0 {start+19*dwell+edge} {vdd})
Vb1 s1 0 pwl(0 0
+ {start+2*dwell} 0 {start+2*dwell+edge} {vdd} {start+4*dwell} {vdd} {start+4*dwell+edge} 0
+ {start+5*dwell} 0 {start+5*dwell+edge} {vdd} {start+6*dwell} {vdd} {start+6*dwell+edge} 0
+ {start+7*dwell} 0 {start+7*dwell+edge} {vdd} {start+9*dwell} {vdd} {start+9*dwell+edge} 0
+ {start+10*dwell} 0 {start+10*dwell+edge} {vdd} {start+12*dwell} {vdd} {start+12*dwell+edge} 0
+ {start+13*dwell} 0 {start+13*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd} {start+18*dwell} {vdd} {start+18*dwell+edge} 0
+ {start+19*dwell} 0 {start+19*dwell+edge} {vdd})
Vb2 s2 0 pwl(0 0
+ {start+4*dwell} 0 {start+4*dwell+edge} {vdd} {start+6*dwell} {vdd} {start+6*dwell+edge} 0
+ {start+7*dwell} 0 {start+7*dwell+edge} {vdd} {start+9*dwell} {vdd} {start+9*dwell+edge} 0
+ {start+10*dwell} 0 {start+10*dwell+edge} {vdd} {start+12*dwell} {vdd} {start+12*dwell+edge} 0
+ {start+13*dwell} 0 {start+13*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd} {start+18*dwell} {vdd} {start+18*dwell+edge} 0
+ {start+19*dwell} 0 {start+19*dwell+edge} {vdd})
Vb3 s3 0 pwl(0 0
+ {start+6*dwell} 0 {start+6*dwell+edge} {vdd} {start+9*dwell} {vdd} {start+9*dwell+edge} 0
+ {start+10*dwell} 0 {start+10*dwell+edge} {vdd} {start+12*dwell} {vdd} {start+12*dwell+edge} 0
+ {start+13*dwell} 0 {start+13*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd} {start+18*dwell} {vdd} {start+18*dwell+edge} 0
+ {start+19*dwell} 0 {start+19*dwell+edge} {vdd})
Vb4 s4 0 pwl(0 0
+ {start+9*dwell} 0 {start+9*dwell+edge} {vdd} {start+12*dwell} {vdd} {start+12*dwell+edge} 0
+ {start+13*dwell} 0 {start+13*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd} {start+18*dwell} {vdd} {start+18*dwell+edge} 0
+ {start+19*dwell} 0 {start+19*dwell+edge} {vdd})
Vb5 s5 0 pwl(0 0
+ {start+12*dwell} 0 {start+12*dwell+edge} {vdd} {start+15*dwell} {vdd} {start+15*dwell+edge} 0
+ {start+16*dwell} 0 {start+16*dwell+edge} {vdd} {start+18*dwell} {vdd} {start+18*dwell+edge} 0
+ {start+19*dwell} 0 {start+19*dwell+edge} {vdd})
Vb6 s6 0 pwl(0 0
+ {start+15*dwell} 0 {start+15*dwell+edge} {vdd} {start+18*dwell} {vdd} {start+18*dwell+edge} 0
+ {start+19*dwell} 0 {start+19*dwell+edge} {vdd})
Vb7 s7 0 pwl(0 0
+ {start+18*dwell} 0 {start+18*dwell+edge} {vdd})
Rb0 s0 c0 200
Rb1 s1 c1 200
Rb2 s2 c2 200
Rb3 s3 c3 200
Rb4 s4 c4 200
Rb5 s5 c5 200
Rb6 s6 c6 200
Rb7 s7 c7 200
Rhalf half 0 200

* MACRO AND LOAD
* Standard range, comparator off, as with a held code.
Rrange range 0 200
Rcmp_en cmp_en 0 200
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

.save v(out) v(xdut.xcore.tap)
.tran 50n 54u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STEP CONTROL BY PHASE
* While VDDH rises from 0.6 to 1.2 V the start-up node SU dips to -0.28 V and
* the bias starts (VBN passes 0.1 V at 6.79 to 6.80 us in samples 1 to 10).
* At trtol 7 sample 5 stopped there with "timestep too small" at vddh at
* 6.6 us, so trtol is 1 from VDDH = 0.53 V to 1.52 V (5.8 to 7.3 us) and 7
* before and after.
* The phases resume the deck's own .tran, started with run, because a tran
* command keeps the options that it started with through every resume.
* A run that stops in a phase is not resumed, because resume would start it
* again from zero.
stop when time > 5.8u
run
let reached = time[length(time) - 1]
if reached ge 5.8u
  delete all
  option trtol=1
  stop when time > 7.3u
  resume
  let reached = time[length(time) - 1]
  if reached ge 7.3u
    delete all
    option trtol=7
    resume
  end
end
wrdata linearity.txt v(out) v(xdut.xcore.tap)
.endc
.end
