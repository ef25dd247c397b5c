.subckt buffer VDDH VSS IN FB TAP OUT IBUF FINE FINEB

* BIAS MIRROR
XPD IBUF IBUF VDDH VDDH sg13_hv_pmos w=20u l=1u                ; 10 uA unit, Vdsat about 0.17 V
XPT tail IBUF VDDH VDDH sg13_hv_pmos w=80u l=1u ng=4           ; 40 uA tail

* INPUT PAIR
XPA mirror FB tail VDDH sg13_hv_pmos w=40u l=2u ng=2           ; 80 um2 each for offset
XPB first IN tail VDDH sg13_hv_pmos w=40u l=2u ng=2
XNA mirror mirror VSS VSS sg13_hv_nmos w=60u l=6u ng=6         ; long, since the divider caps the second stage gain
XNB first mirror VSS VSS sg13_hv_nmos w=60u l=6u ng=6

* OUTPUT STAGE
* XNO is sized for 200 uA near the mirror gate voltage. The remaining
* mismatch in current density is divided by the first stage gain.
XNO OUT first VSS VSS sg13_hv_nmos w=200u l=2u ng=20
XPO OUT IBUF VDDH VDDH sg13_hv_pmos w=400u l=1u ng=20          ; 200 uA source

* COMPENSATION
XRZ first zero VSS rppd w=2u l=40u                             ; 5.2 kOhm nulling resistor, LHP zero
XCC zero OUT cap_cmim w=80u l=80u                              ; 9.6 pF, crossover near 1 MHz

* FINE RANGE COMPENSATION
* The feedback factor doubles in the fine range, so a second branch with the
* same capacitor is switched in with FINE to hold the crossover and margin.
* While it is out, its resistor end sits on a replica of the FIRST level, so
* that switching it in moves no charge. The replica is a separate diode,
* since a path from OUT into the mirror gate would be positive feedback.
XPR replica IBUF VDDH VDDH sg13_hv_pmos w=4u l=1u              ; 2 uA, a fifth of the bias unit
XNR replica replica VSS VSS sg13_hv_nmos w=6u l=6u             ; current density of the mirror, sits near FIRST
XSI first FINE plate VSS sg13_hv_nmos w=10u l=0.45u            ; a few hundred Ohm, in series with XRZ2
XSO plate FINEB replica VSS sg13_hv_nmos w=2u l=0.45u          ; carries only the plate's charging current
XRZ2 plate zero2 VSS rppd w=2u l=60u                           ; 7.8 kOhm, matches the fine margin to the standard one
XCC2 zero2 OUT cap_cmim w=80u l=80u                            ; 9.6 pF, doubles Cc in the fine range

* UPWARD SLEW BOOST
* The class A source slews OUT up at about 1.6 V/us, slower than the first
* stage drives the Miller capacitor, so FIRST winds down to ground and OUT
* overshoots by about 0.2 V when it comes out of slewing (range change up).
* When XNO falls below about a third of the source current, a pull-up is
* kicked on through XBC until FIRST comes back. It is AC coupled, so it
* fades within a few us and adds nothing at DC.
XSN trip first VSS VSS sg13_hv_nmos w=2u l=2u                  ; 1/100 of XNO, same current density
XSP trip IBUF VDDH VDDH sg13_hv_pmos w=1.4u l=1u               ; 0.7 uA, trips with 70 uA in XNO
XKP kick trip VDDH VDDH sg13_hv_pmos w=1u l=0.45u              ; small inverter, drives only XBC
XKN kick trip VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XBC kick boost cap_cmim w=20u l=20u                            ; 0.6 pF, ten times the pull-up gate
XBR boost VSS VDDH VDDH sg13_hv_pmos w=0.3u l=40u              ; about 1.3 MOhm, boost fades in about 1 us
XBO OUT boost VDDH VDDH sg13_hv_pmos w=10u l=1u                ; about 1 mA when kicked

* FEEDBACK DIVIDER
* Each half is four 870 um2 units, interdigitated with the other half.
XRU1 OUT u1 VSS rppd w=6u l=145u
XRU2 u1 u2 VSS rppd w=6u l=145u
XRU3 u2 u3 VSS rppd w=6u l=145u
XRU4 u3 TAP VSS rppd w=6u l=145u
XRL1 TAP l1 VSS rppd w=6u l=145u
XRL2 l1 l2 VSS rppd w=6u l=145u
XRL3 l2 l3 VSS rppd w=6u l=145u
XRL4 l3 VSS VSS rppd w=6u l=145u
XCF TAP OUT cap_cmim w=56u l=56u                               ; 4.6 pF, about the TAP load, cancels its pole
.ends buffer
