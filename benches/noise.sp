Venbia output noise, 10 kHz to 100 MHz, codes 0, 128 and 255 in both ranges

.include $ROOT/spice/venbia.spice
.include $ROOT/benches/sipm.sp
.include $ROOT/benches/code_source.sp
.param code=0
.param fine=0
.param ramp=0

* SUPPLIES AND REFERENCE PADS
* With ramp=1 the supplies and references rise from zero in 5 us for the
* settling transient. With ramp=0 they are constant, as .noise needs them.
* Each supply pin carries 1 nF of on-chip decoupling, as in the start-up
* bench, since the settling transient is a start-up.
Vvddh vddh_src 0 pwl(0 {(1-ramp)*vddh} 5u {vddh})
Rvddh vddh_src vddh 0.5
Cvddh vddh 0 1n
Vvdd vdd_src 0 pwl(0 {(1-ramp)*vdd} 5u {vdd})
Rvdd vdd_src vdd 0.5
Cvdd vdd 0 1n
Vrefh refh_src 0 pwl(0 {(1-ramp)*1.35} 5u 1.35) ac 0
Rrefh refh_src vrefh 10
Vrefl refl_src 0 pwl(0 {(1-ramp)*0.20} 5u 0.20)
Rrefl refl_src vrefl 10

* CODE, TARGET AND STROBE
Xcode 0 c0 c1 c2 c3 c4 c5 c6 c7 half code_source value={code} lsb_half=0
Vtarget target_src 0 0.8
Rtarget target_src target 1k
Rstrobe cmp_clk 0 200

* MACRO AND LOAD
* Comparator off, as with a held code.
Vrange range_src 0 {fine*vdd}
Rrange range_src range 200
Rcmp_en cmp_en 0 200
Xdut vddh vdd 0 vrefh vrefl c0 c1 c2 c3 c4 c5 c6 c7 half cmp_clk cmp target out range cmp_en venbia
Vbias vbias 0 28
Vfire fire 0 0
Xsipm out vbias fire sipm

* KLU, which the sign-off selects, does not run .noise.
.option sparse

* OPERATING POINT
* Newton from zero does not find the operating point of the macro, and
* hand-written guesses with gmin and source stepping failed at slow
* transistors with bcs passives (doc/failures.md). Each case therefore powers
* up in a transient from zero first, and its settled node voltages (wrnodev)
* become the .nodeset lines of a second deck that runs .noise. The second
* deck is this deck's own file without its control block, with the case's
* code and range. The sign-off and tools/crossings.sh both run the deck as
* run.sp in its own folder; by hand, set deck to the file's name.
* The comparator latch is idle, so the estimate holds for the held code, not during a search.
.control
set num_threads=1
set deck = run.sp

* SETTLING TRANSIENTS
* KLU here, since Sparse 1.3 took four times as long. KLU stops at once with
* "out of memory" on a deck that carries .nodeset lines, so this deck has none.
* Without uic the transient's own operating point at zero supplies needed
* every fallback, and one case then stopped with "timestep too small".
alterparam ramp=1
foreach pass 0 1
  alterparam fine=$pass
  foreach value 0 128 255
    alterparam code=$value
    reset
    option klu
    save v(out)
    tran 20n 9u 0 0.5u uic
    let final = v(out)[length(v(out)) - 1]
    echo "range pass $pass, code $value, settled out {$&final} V"
    wrnodev settled_{$pass}_{$value}.ic
    destroy all
  end
end
option sparse

* NOISE
foreach pass 0 1
  if $pass eq 0
    set prefix = ""
  else
    set prefix = "fine_"
  end
  foreach value 0 128 255
    set name = settled_{$pass}_{$value}
    shell 'sed -e "s/^\.ic/.nodeset/" {$name}.ic > {$name}.sp; sed -e 1d -e "/^\.control/,/^\.endc/d" -e "s/^\.param code=.*/.param code=$value/" -e "s/^\.param fine=.*/.param fine=$pass/" $deck >> {$name}.sp'
    source {$name}.sp
    noise v(out) Vrefh dec 20 10k 100meg
    setplot noise2
    let total = 1e6*onoise_total
    echo "range pass $pass, code $value"
    echo "{$prefix}noise_uv = $&total"
    destroy all
    remcirc
  end
end
.endc
.end
