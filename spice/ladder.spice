.subckt ladder VDDH VSS VREFH VREFL OUT H0 HB0 L0 H1 HB1 L1 H2 HB2 L2 H3 HB3 L3 H4 HB4 L4 H5 HB5 L5 H6 HB6 L6 H7 HB7 L7 H8 HB8 L8

* TERMINATION
* The LSB end sees the same 2R plus an always-on switch, so the first
* section divides by exactly two.
XRT1 n0 t1 VSS rppd w={ladder_ru_w} l={ladder_ru_l}                    ; unit Ru, about 900 um2 for the mid-scale step
XRT2 t1 st VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNT st VDDH VREFL VSS sg13_hv_nmos w={ladder_wl} l=0.45u ng=2  ; dummy switch, same Ron as a leg at VREFL

* SECTION 0 (HALF)
XR0a n0 m0 VSS rppd w={ladder_ru_w} l={ladder_ru_l}  ; leg 2R as two units
XR0b m0 s0 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL0 s0 L0 VREFL VSS sg13_hv_nmos w={ladder_wl} l=0.45u ng=2 ; to VREFL, Ron under 100 Ohm at slow
XNH0 s0 H0 VREFH VSS sg13_hv_nmos w={ladder_wn} l=0.45u ng=3 ; TG n side, sized with the p side for the VREFL Ron
XPH0 s0 HB0 VREFH VDDH sg13_hv_pmos w={ladder_wp} l=0.45u ng=6 ; TG p side, Vsg only 1.35 V
XS0 n0 n1 VSS rppd w={ladder_ru_w} l={ladder_ru_l}                   ; series R, one unit

* SECTION 1 (CODE[0])
XR1a n1 m1 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XR1b m1 s1 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL1 s1 L1 VREFL VSS sg13_hv_nmos w={ladder_wl} l=0.45u ng=2
XNH1 s1 H1 VREFH VSS sg13_hv_nmos w={ladder_wn} l=0.45u ng=3
XPH1 s1 HB1 VREFH VDDH sg13_hv_pmos w={ladder_wp} l=0.45u ng=6
XS1 n1 n2 VSS rppd w={ladder_ru_w} l={ladder_ru_l}

* SECTION 2 (CODE[1])
XR2a n2 m2 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XR2b m2 s2 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL2 s2 L2 VREFL VSS sg13_hv_nmos w={ladder_wl} l=0.45u ng=2
XNH2 s2 H2 VREFH VSS sg13_hv_nmos w={ladder_wn} l=0.45u ng=3
XPH2 s2 HB2 VREFH VDDH sg13_hv_pmos w={ladder_wp} l=0.45u ng=6
XS2 n2 n3 VSS rppd w={ladder_ru_w} l={ladder_ru_l}

* SECTION 3 (CODE[2])
XR3a n3 m3 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XR3b m3 s3 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL3 s3 L3 VREFL VSS sg13_hv_nmos w={ladder_wl} l=0.45u ng=2
XNH3 s3 H3 VREFH VSS sg13_hv_nmos w={ladder_wn} l=0.45u ng=3
XPH3 s3 HB3 VREFH VDDH sg13_hv_pmos w={ladder_wp} l=0.45u ng=6
XS3 n3 n4 VSS rppd w={ladder_ru_w} l={ladder_ru_l}

* SECTION 4 (CODE[3])
XR4a n4 m4 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XR4b m4 s4 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL4 s4 L4 VREFL VSS sg13_hv_nmos w={ladder_wl} l=0.45u ng=2
XNH4 s4 H4 VREFH VSS sg13_hv_nmos w={ladder_wn} l=0.45u ng=3
XPH4 s4 HB4 VREFH VDDH sg13_hv_pmos w={ladder_wp} l=0.45u ng=6
XS4 n4 n5 VSS rppd w={ladder_ru_w} l={ladder_ru_l}

* SECTION 5 (CODE[4])
XR5a n5 m5 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XR5b m5 s5 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL5 s5 L5 VREFL VSS sg13_hv_nmos w={ladder_wl} l=0.45u ng=2
XNH5 s5 H5 VREFH VSS sg13_hv_nmos w={ladder_wn} l=0.45u ng=3
XPH5 s5 HB5 VREFH VDDH sg13_hv_pmos w={ladder_wp} l=0.45u ng=6
XS5 n5 n6 VSS rppd w={ladder_ru_w} l={ladder_ru_l}

* SECTION 6 (CODE[5])
XR6a n6 m6 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XR6b m6 s6 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL6 s6 L6 VREFL VSS sg13_hv_nmos w={2*ladder_wl} l=0.45u ng=4 ; upper bits doubled, their Ron errors weigh most
XNH6 s6 H6 VREFH VSS sg13_hv_nmos w={2*ladder_wn} l=0.45u ng=6 ; upper bits doubled, their Ron errors weigh most
XPH6 s6 HB6 VREFH VDDH sg13_hv_pmos w={2*ladder_wp} l=0.45u ng=12 ; upper bits doubled, their Ron errors weigh most
XS6 n6 n7 VSS rppd w={ladder_ru_w} l={ladder_ru_l}

* SECTION 7 (CODE[6])
XR7a n7 m7 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XR7b m7 s7 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL7 s7 L7 VREFL VSS sg13_hv_nmos w={2*ladder_wl} l=0.45u ng=4
XNH7 s7 H7 VREFH VSS sg13_hv_nmos w={2*ladder_wn} l=0.45u ng=6
XPH7 s7 HB7 VREFH VDDH sg13_hv_pmos w={2*ladder_wp} l=0.45u ng=12
XS7 n7 n8 VSS rppd w={ladder_ru_w} l={ladder_ru_l}

* SECTION 8 (CODE[7])
XR8a n8 m8 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XR8b m8 s8 VSS rppd w={ladder_ru_w} l={ladder_ru_l}
XNL8 s8 L8 VREFL VSS sg13_hv_nmos w={2*ladder_wl} l=0.45u ng=4
XNH8 s8 H8 VREFH VSS sg13_hv_nmos w={2*ladder_wn} l=0.45u ng=6
XPH8 s8 HB8 VREFH VDDH sg13_hv_pmos w={2*ladder_wp} l=0.45u ng=12

* OUTPUT
XWOUT n8 OUT VSS rppd w=2u l=2u                             ; strap to the buffer input, 260 Ohm

* DUMMIES
XRD1 VSS VSS VSS rppd w={ladder_ru_w} l={ladder_ru_l}                   ; array ends, shorted
XRD2 VSS VSS VSS rppd w={ladder_ru_w} l={ladder_ru_l}
.ends ladder
