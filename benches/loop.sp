Buffer loop gain with the SiPM load, codes 0 and 255

.include ../spice/venbia.spice
.include sipm.sp

.param vrefh=1.35
.param vrefl=0.2
.param target=0.8
.param overvoltage=2

* The loop is opened by a series source between TAP and the FB gate, so
* TAP keeps the gate, comparator and divider as its load. The gate
* impedance is far above the tap impedance near crossover.

* SUPPLIES
Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}

* CODE 0
Vrefh0 refh0src 0 {vrefh}
Rrefh0 refh0src refh0 10
Vrefl0 refl0src 0 {vrefl}
Rrefl0 refl0src refl0 10
Vtarget0 target0src 0 {target}
Rtarget0 target0src target0 1k
xlow0 low0 vdd 0 sg13g2_tielo
xdac0 vddh vdd 0 refh0 refl0 low0 low0 low0 low0 low0 low0 low0 low0 low0 low0 cmp0 target0 out0 fb0 tap0 venbia_open
Vinject0 fb0 tap0 dc 0 ac 1
Vbias0 bias0 0 {24.5+overvoltage+2*vrefl}
xsipm0 out0 bias0 low0 sipm

* CODE 255
Vrefh255 refh255src 0 {vrefh}
Rrefh255 refh255src refh255 10
Vrefl255 refl255src 0 {vrefl}
Rrefl255 refl255src refl255 10
Vtarget255 target255src 0 {target}
Rtarget255 target255src target255 1k
xlow255 low255 vdd 0 sg13g2_tielo
xhigh255 high255 vdd 0 sg13g2_tiehi
xdac255 vddh vdd 0 refh255 refl255 high255 high255 high255 high255 high255 high255 high255 high255 low255 low255 cmp255 target255 out255 fb255 tap255 venbia_open
Vinject255 fb255 tap255 dc 0 ac 1
Vbias255 bias255 0 {24.5+overvoltage+2*vrefh}
xsipm255 out255 bias255 low255 sipm

* The operating point fails at the slow corner from a cold start, with
* singular ladder nodes, so the outputs are set near their codes.
.nodeset v(out0)={2*vrefl} v(out255)={2*vrefh}

.control
set num_threads=1
save out0 fb0 tap0 out255 fb255 tap255
ac dec 40 10 100meg

* LOOP GAIN AND AMPLIFIER GAIN
let loop0 = -v(tap0)/v(fb0)
let loop255 = -v(tap255)/v(fb255)
let loop_db_0 = db(loop0)
let loop_db_255 = db(loop255)
let loop_deg_0 = 180/pi*cph(loop0)
let loop_deg_255 = 180/pi*cph(loop255)
let open_db_0 = db(-v(out0)/v(fb0))
let open_db_255 = db(-v(out255)/v(fb255))

* CROSSOVER AND MARGIN
meas ac ugf_hz_0 when loop_db_0=0 fall=1
meas ac ugf_hz_255 when loop_db_255=0 fall=1
meas ac phase_deg_0 find loop_deg_0 when loop_db_0=0 fall=1
meas ac phase_deg_255 find loop_deg_255 when loop_db_255=0 fall=1
meas ac gain_db_0 find open_db_0 at=10
meas ac gain_db_255 find open_db_255 at=10

* WORST OF THE TWO CODES
let pm_deg = 180+phase_deg_0
let ugf_mhz = ugf_hz_0/1e6
let dc_gain_db = gain_db_0
if phase_deg_255 < phase_deg_0
  let pm_deg = 180+phase_deg_255
end
if ugf_hz_255 < ugf_hz_0
  let ugf_mhz = ugf_hz_255/1e6
end
if gain_db_255 < gain_db_0
  let dc_gain_db = gain_db_255
end
print pm_deg ugf_mhz dc_gain_db
.endc

.end
