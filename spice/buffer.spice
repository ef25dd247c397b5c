.subckt buffer VDDH VSS IN FB TAP OUT IBUF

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
