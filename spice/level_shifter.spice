.subckt level_shifter VDDH VDD VSS D VLIM VSW VSWB H HB L

* INPUT INVERTER
XIP db D VDD VDD sg13_lv_pmos w=2u l=0.13u
XIN db D VSS VSS sg13_lv_nmos w=1u l=0.13u

* LIMITED LATCH
* A falls and B rises when D is high. The limiters are ten fingers of the
* bias reference device, so the pull-up current tracks the bias line.
XLA la VLIM VDDH VDDH sg13_hv_pmos w=40u l=1u ng=10     ; 82 to 86 uA at ss -40 C
XLB lb VLIM VDDH VDDH sg13_hv_pmos w=40u l=1u ng=10
XPA a b la VDDH sg13_hv_pmos w=2u l=0.45u
XPB b a lb VDDH sg13_hv_pmos w=2u l=0.45u
XNA a D VSS VSS sg13_hv_nmos w={ls_latch_wn} l=0.45u ng=2 ; 3.5x the limiter at 1.08 V, ss -40 C (make size)
XNB b db VSS VSS sg13_hv_nmos w={ls_latch_wn} l=0.45u ng=2

* LATCH BUFFERS
XABP ab a VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XABN ab a VSS VSS sg13_hv_nmos w=1u l=0.45u
XBBP bb b VDDH VDDH sg13_hv_pmos w=1u l=0.45u
XBBN bb b VSS VSS sg13_hv_nmos w=1u l=0.45u

* BREAK-BEFORE-MAKE GATES
* Each side needs its own latch node low, the other node high and the
* other side's switch gate low. Both latch nodes low (no bias) or both
* high (no core supply) therefore leave every switch open.
XGHP1 gh1 a VDDH VDDH sg13_hv_pmos w=5u l=0.45u          ; keeps gh and a under 40 fF
XGHP2 gh2 L gh1 VDDH sg13_hv_pmos w=5u l=0.45u
XGHP3 gh bb gh2 VDDH sg13_hv_pmos w=5u l=0.45u
XGHN1 gh a VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XGHN2 gh L VSS VSS sg13_hv_nmos w=1u l=0.45u
XGHN3 gh bb VSS VSS sg13_hv_nmos w=2u l=0.45u
XGHK1 gh1 a VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; stack nodes never float, or the PSP models leave them without a DC path
XGHK2 gh2 L VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; minimum size, it only holds the node
XGLP1 gl1 b VDDH VDDH sg13_hv_pmos w=3u l=0.45u
XGLP2 gl2 H gl1 VDDH sg13_hv_pmos w=3u l=0.45u
XGLP3 gl ab gl2 VDDH sg13_hv_pmos w=3u l=0.45u
XGLN1 gl b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XGLN2 gl H VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XGLN3 gl ab VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XGLK1 gl1 b VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; minimum size, it only holds the node
XGLK2 gl2 H VSS VSS sg13_hv_nmos w=0.3u l=0.45u        ; minimum size, it only holds the node

* SWITCH DRIVERS
* The make edges (H and L rising, HB falling) run from the VSW and VSWB
* rails, which switch_supply holds off until VDDH and VDD are both valid.
XD1P HB gh VDDH VDDH sg13_hv_pmos w={ls_hb_wp} l=0.45u ng=2 ; TG PMOS gates of a doubled bit and the H driver, 0.25 ns at slow
XD1N HB gh VSWB VSS sg13_hv_nmos w={ls_hb_wn} l=0.45u ng=2
XD2P H HB VSW VDDH sg13_hv_pmos w={ls_h_wp} l=0.45u ng=2 ; TG NMOS gates, 0.25 ns at slow
XD2N H HB VSS VSS sg13_hv_nmos w={ls_h_wn} l=0.45u
XD3P nl gl VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u
XD3N nl gl VSS VSS sg13_hv_nmos w=0.75u l=0.45u
XD4P L nl VSW VDDH sg13_hv_pmos w={ls_l_wp} l=0.45u     ; VREFL switch gate, 0.25 ns at slow
XD4N L nl VSS VSS sg13_hv_nmos w={ls_l_wn} l=0.45u
.ends level_shifter
