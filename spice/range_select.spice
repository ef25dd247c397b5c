.subckt range_select VDDH VSS TAP OUT SEL FINE FINEB

* LATE COPY OF FINE
* LATEB follows FINE about 20 ns after the shifter's own edges. Each gate turns
* on from the early FINEB edge and turns off only from LATEB, so the gates
* overlap in both directions and SEL is never left open.
XDP lateb FINE VDDH VDDH sg13_hv_pmos w=0.5u l=4u          ; weak pull-up, slow rising LATEB
XDN lateb FINE VSS VSS sg13_hv_nmos w=0.5u l=8u            ; weak pull-down, slow falling LATEB
XDC lateb VSS cap_cmim w=10u l=10u                         ; 150 fF, with the weak inverter 18 to 23 ns of overlap

* TAP GATE DRIVE
* TAP is selected while FINEB is high or LATEB is high, which includes the
* held and unpowered shifter states (FINE low, FINEB at VDDH).
XTP1 tp1 FINEB VDDH VDDH sg13_hv_pmos w=2u l=0.45u         ; NOR of FINEB and LATEB
XTP2 tapoff lateb tp1 VDDH sg13_hv_pmos w=2u l=0.45u
XTN1 tapoff FINEB VSS VSS sg13_hv_nmos w=1u l=0.45u
XTN2 tapoff lateb VSS VSS sg13_hv_nmos w=1u l=0.45u
XTK tp1 FINEB VSS VSS sg13_hv_nmos w=0.3u l=0.45u         ; holds the stack node, minimum size
XTIP tapon tapoff VDDH VDDH sg13_hv_pmos w=2u l=0.45u      ; drives the TAP gate NMOS
XTIN tapon tapoff VSS VSS sg13_hv_nmos w=1u l=0.45u

* OUT GATE DRIVE
* OUT is selected while FINEB is low or LATEB is low.
XOP1 outon FINEB VDDH VDDH sg13_hv_pmos w=1u l=0.45u       ; NAND of FINEB and LATEB
XOP2 outon lateb VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XON1 outon FINEB on1 VSS sg13_hv_nmos w=2u l=0.45u
XON2 on1 lateb VSS VSS sg13_hv_nmos w=2u l=0.45u
XOK on1 lateb VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u        ; holds the stack node, minimum size
XOIP outoff outon VDDH VDDH sg13_hv_pmos w=2u l=0.45u      ; drives the OUT gate PMOS
XOIN outoff outon VSS VSS sg13_hv_nmos w=1u l=0.45u

* TAP GATE
* SEL stays within 0.20 to 1.35 V, where the NMOS carries most of the
* conductance. Ron under 600 Ohm with 5 pF on SEL keeps that pole above 50 MHz.
XTGN SEL tapon TAP VSS sg13_hv_nmos w=10u l=0.45u          ; about 300 Ohm with the PMOS at slow and 1.35 V
XTGP SEL tapoff TAP VDDH sg13_hv_pmos w=10u l=0.45u

* OUT GATE
XOGN SEL outon OUT VSS sg13_hv_nmos w=10u l=0.45u          ; same as the TAP gate
XOGP SEL outoff OUT VDDH sg13_hv_pmos w=10u l=0.45u
.ends range_select
