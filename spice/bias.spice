.subckt bias VDDH VSS VLIM IBUF ICMP

* CORE
* Beta multiplier, K = 4. Long devices keep the 10 uA reference flat
* against VDDH; the source resistor is rppd, so the current follows the
* rppd corner.
XP1 vbp vbp VDDH VDDH sg13_hv_pmos w=8u l=2u          ; PMOS diode of the loop mirror
XP2 vbn vbp VDDH VDDH sg13_hv_pmos w=8u l=2u          ; mirrors into the NMOS diode
XN1 vbn vbn VSS VSS sg13_hv_nmos w=4u l=2u            ; unit device, sets VBN
XN2 vbp vbn nr VSS sg13_hv_nmos w=16u l=2u ng=4       ; K = 4 units as fingers
XR1 nr r1 VSS rppd w=1u l={bias_rs_l}                 ; RS in three segments, about 14 kOhm for 10 uA
XR2 r1 r2 VSS rppd w=1u l={bias_rs_l}
XR3 r2 VSS VSS rppd w=1u l={bias_rs_l}

* LOOP DECOUPLING
* The beta-multiplier loop has no other dominant pole, and a fast edge on a
* supply or on a mirror gate kicks it; 1 pF on each rail of the loop keeps
* both nodes quiet.
XCP vbp VDDH cap_cmim w=26u l=26u                     ; 1 pF
XCN vbn VSS cap_cmim w=26u l=26u                      ; 1 pF

* START-UP
* A weak long PMOS holds SU high until VBN rises; the NMOS on VBN then pulls
* SU to VSS and the injector turns off, leaving only the sub-uA pull-up.
* While VDDH passes 0.6 to 1 V the inverting channel of XPS takes about 1 fC
* from SU, which dips to -0.28 V and keeps the injector off until VDDH is
* near 1 V (doc/failures.md).
XPS su VSS VDDH VDDH sg13_hv_pmos w=0.3u l=40u        ; about 0.3 uA once the core runs
XNS1 su vbn VSS VSS sg13_hv_nmos w=2u l=1u            ; detector, strong against XPS
XNS2 vbp su vbn VSS sg13_hv_nmos w=1u l=1u            ; injector from VBP into the NMOS diode

* OUTPUTS
XN3 VLIM vbn VSS VSS sg13_hv_nmos w=4u l=2u           ; 10 uA into the limiter line
XP3 VLIM VLIM VDDH VDDH sg13_hv_pmos w=4u l=1u        ; limiter reference device
XN4 IBUF vbn VSS VSS sg13_hv_nmos w=4u l=2u           ; 10 uA sink for the buffer
XN5 ICMP vbn VSS VSS sg13_hv_nmos w=4u l=2u           ; 10 uA sink for the comparator
.ends bias
