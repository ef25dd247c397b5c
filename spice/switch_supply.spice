.subckt switch_supply VDDH VDD VSS VLIM VSW VSWB

* SUPPLY SENSE
* SENSE stays high until both VDD and VDDH are valid. The VDD side is a
* scaled copy of a shifter input against a limiter copy, so it trips near
* the VDD at which a shifter latch resolves; at slow that can be just before
* a latch whose input rises with VDD.
XPD1 vd1 vd1 VDDH VDDH sg13_hv_pmos w=4u l=1u              ; VDDH sense, two PMOS diodes, trips near 2.4 V at slow
XPD2 vhs vhs vd1 vd1 sg13_hv_pmos w=4u l=1u                ; second diode, same size, sets the VDDH trip with XSN2
XND vhs VDDH VSS VSS sg13_hv_nmos w=0.3u l=40u             ; diode chain load, well under 1 uA
XSW sense VSS VDDH VDDH sg13_hv_pmos w=0.3u l=40u           ; pull-up that needs no bias
XSL sense VLIM VDDH VDDH sg13_hv_pmos w=1u l=1u             ; limiter copy, 1/40 of a shifter limiter
XSH sense en VDDH VDDH sg13_hv_pmos w=0.3u l=40u            ; hysteresis, on while held
XSN1 sense VDD sn VSS sg13_hv_nmos w=0.6u l=0.45u           ; 1/20 of a shifter pull-down against 1/40 of its limiter
XSN2 sn vhs VSS VSS sg13_hv_nmos w=2u l=0.45u              ; off until the diode chain leaves VDDH about 2.4 V at slow
XSC sense VDDH cap_cmim w=6u l=6u                          ; holds SENSE at VDDH through fast ramps

* ENABLE
XE1P en sense VDDH VDDH sg13_hv_pmos w=1u l=0.45u          ; small inverters, they drive only gates
XE1N en sense VSS VSS sg13_hv_nmos w=0.5u l=0.45u          ; half the PMOS, threshold near mid-rail
XE2P hold en VDDH VDDH sg13_hv_pmos w=1u l=0.45u           ; same as the first inverter
XE2N hold en VSS VSS sg13_hv_nmos w=0.5u l=0.45u           ; same as the first inverter

* PULL-UP RAIL
* The header's gate falls on a small current through a Miller capacitor,
* so VSW rises in about 0.5 us and VSWB falls after it. The switch gates
* follow the rails, and the ladder legs connect without a charge burst at
* the reference pads.
XHP VSW gp VDDH VDDH sg13_hv_pmos w=80u l=0.45u ng=8        ; nine drivers' make edges at once
XHM gp VSW cap_cmim w=18u l=18u                            ; Miller capacitor, 0.5 pF
XHU gp en VDDH VDDH sg13_hv_pmos w=1u l=0.45u               ; header off while held
XHI gp en VSS VSS sg13_hv_nmos w=0.3u l=20u                 ; ramp current
XHD VSW hold VSS VSS sg13_hv_nmos w=1u l=0.45u              ; rail at VSS while held
XHC VSW VSS cap_cmim w=36u l=36u                           ; 2 pF, keeps VSW low while VDDH ramps

* PULL-DOWN RAIL
XFN VSWB gn VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4         ; nine HB make edges at once
XFM gn VSWB cap_cmim w=18u l=18u                           ; 0.5 pF, same ramp as the header
XFD gn hold VSS VSS sg13_hv_nmos w=1u l=0.45u               ; footer off while held
XFI gn hold VDDH VDDH sg13_hv_pmos w=0.3u l=20u             ; ramp current
XFU VSWB en VDDH VDDH sg13_hv_pmos w=1u l=0.45u             ; rail at VDDH while held
XFC VSWB VDDH cap_cmim w=36u l=36u                         ; 2 pF, keeps VSWB at VDDH while it ramps
.ends switch_supply
