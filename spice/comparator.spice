.subckt comparator VDDH VDD VSS INP INN CLK OUT ICMP EN ENB

* BIAS MIRROR
XMdiode diode diode VDDH VDDH sg13_hv_pmos w=8u l=2u        ; 10 uA from the bias sink
XMtail1 TAIL gate VDDH VDDH sg13_hv_pmos w=8u l=2u
XMtail2 TAIL gate VDDH VDDH sg13_hv_pmos w=8u l=2u
XMtail3 TAIL gate VDDH VDDH sg13_hv_pmos w=8u l=2u
XMtail4 TAIL gate VDDH VDDH sg13_hv_pmos w=8u l=2u          ; four units, 40 uA tail

* ENABLE
* Turning the tail off pulls charge out of INP through the pair's gates, and
* in the standard range that charge comes from OUT. The mirror gate
* therefore rises on the small current of XMpull into XCramp, and the tail
* fades over 10 to 20 us. On turn-on the gate falls through the link in
* about 0.4 us. XMpull is never switched. Switched at its VDDH end, it
* moved the gate by 55 mV within 20 ns, because the model hands part of a
* channel's charge change to the far terminal at once. It is one device,
* because the inner nodes of a chain of shorter ones swing to -6 V in the
* simulator while VDDH ramps up.
XMsink diode ENB ICMP VDDH sg13_hv_pmos w=2u l=0.45u        ; cuts the bias sink while off
XMlink gate ENB diode VDDH sg13_hv_pmos w=0.3u l=2u         ; about 150 kOhm
XMpull gate VSS VDDH VDDH sg13_hv_pmos w=0.3u l=300u        ; about 80 nA, lowers the tail by 6 % while on
XCramp gate VDDH cap_cmim w=36u l=36u                       ; 2 pF, sets both ramps

* PREAMPLIFIER
* The pair's well is tied to VDDH, not to TAIL. The body effect raises VSG,
* which keeps the pair saturated at TARGET = 0.20 V in the fast corner, where
* the bias current lifts the load outputs to about 0.7 V.
XMinp DP INP TAIL VDDH sg13_hv_pmos w=960u l=2u ng=64       ; 1920 um2, and l = 2 um halves the kit's length mismatch
XMinn DN INN TAIL VDDH sg13_hv_pmos w=960u l=2u ng=64
XRloadp DP VSS VSS rppd w=2u l=24u b=7                      ; about 27 kOhm, outputs near 0.55 V
XRloadn DN VSS VSS rppd w=2u l=24u b=7

* KICKBACK FILTER
* The latch throws its clock edges onto DP and DN, and the pair's gate
* capacitance carries them on to TAP. These capacitors keep the kick at TAP
* below 0.2 mV. The 150 ns time constant they add is harmless at the trim
* strobe rate.
XCp DP VSS cap_cmim w=60u l=60u                             ; 5.4 pF
XCn DN VSS cap_cmim w=60u l=60u

* CLOCK INVERTER
XMclkp CLKB CLK VDD VDD sg13_lv_pmos w=1u l=1u              ; long channel slows CLKB to spread the kick
XMclkn CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=1u

* STRONGARM LATCH
XMlt TS CLKB VDD VDD sg13_lv_pmos w=8u l=0.5u              ; twice the pair, so the tail does not limit regeneration
XMlp XP DP TS VDD sg13_lv_pmos w=4u l=1u                    ; 4 um2, offset divided by the preamp gain
XMln XN DN TS VDD sg13_lv_pmos w=4u l=1u
XMcp OA OB XP VDD sg13_lv_pmos w=4u l=1u                    ; same size as the pair, half the offset of 1 um2
XMcn OB OA XN VDD sg13_lv_pmos w=4u l=1u
XMdp OA OB VSS VSS sg13_lv_nmos w=2u l=1u                   ; half the PMOS width, balanced regeneration
XMdn OB OA VSS VSS sg13_lv_nmos w=2u l=1u
XMrap OA CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; minimum reset, resets in well under 1 ns
XMran OB CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrxp XP CLKB VSS VSS sg13_lv_nmos w=0.5u l=1u              ; weak reset, smaller kick at the falling edge
XMrxn XN CLKB VSS VSS sg13_lv_nmos w=0.5u l=1u

* SR LATCH
XMsp SB OA VDD VDD sg13_lv_pmos w=1u l=0.13u
XMsn SB OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMrp RB OB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMrn RB OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMq1p Q SB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMq2p Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMq1n Q SB QS VSS sg13_lv_nmos w=1u l=0.13u
XMq2n QS QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMb1p QB RB VDD VDD sg13_lv_pmos w=1u l=0.13u
XMb2p QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
XMb1n QB RB BS VSS sg13_lv_nmos w=1u l=0.13u
XMb2n BS Q VSS VSS sg13_lv_nmos w=1u l=0.13u

* OUTPUT DRIVER
XMop OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XMon OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends comparator
