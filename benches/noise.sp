Venbia output noise, 10 kHz to 100 MHz, codes 0, 128 and 255

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/code_source.sp
.param code=0

* SUPPLIES AND REFERENCE PADS
Vvddh vddh_src 0 {vddh}
Rvddh vddh_src vddh 0.5
Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 0.5
Vrefh refh_src 0 1.35 ac 0
Rrefh refh_src vrefh 10
Vrefl refl_src 0 0.20
Rrefl refl_src vrefl 10

* CODE, TARGET AND STROBE
Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value={code} lsb_half=0
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Rstrobe cmp_clk 0 200

* MACRO AND LOAD
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm


* KLU, which the sign-off selects, does not run .noise.
.option sparse

* The comparator latch is idle, so the estimate holds for the held code, not during a search.
.control
set num_threads=1
foreach value 0 128 255
  alterparam code=$value
  reset
  op
  noise v(out) Vrefh dec 20 10k 100meg
  setplot noise2
  let total = 1e6*onoise_total
  echo "code $value"
  echo "noise_uv = $&total"
  destroy all
end
.endc
.end
