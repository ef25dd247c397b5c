.subckt level_shifter VDDH VDD VSS D VLIM H HB L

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
XNA a D VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2         ; 306 uA at 1.08 V, ss -40 C, 3.5x the limiter or more
XNB b db VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2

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
XGLP1 gl1 b VDDH VDDH sg13_hv_pmos w=3u l=0.45u
XGLP2 gl2 H gl1 VDDH sg13_hv_pmos w=3u l=0.45u
XGLP3 gl ab gl2 VDDH sg13_hv_pmos w=3u l=0.45u
XGLN1 gl b VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XGLN2 gl H VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XGLN3 gl ab VSS VSS sg13_hv_nmos w=1.5u l=0.45u

* SWITCH DRIVERS
XD1P HB gh VDDH VDDH sg13_hv_pmos w=10u l=0.45u ng=2    ; TG PMOS gates of a doubled upper bit
XD1N HB gh VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2      ; make edge only, may be slower
XD2P H HB VDDH VDDH sg13_hv_pmos w=6u l=0.45u ng=2      ; TG NMOS gates, half the PMOS load
XD2N H HB VSS VSS sg13_hv_nmos w=3u l=0.45u
XD3P nl gl VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u
XD3N nl gl VSS VSS sg13_hv_nmos w=0.75u l=0.45u
XD4P L nl VDDH VDDH sg13_hv_pmos w=4u l=0.45u           ; VREFL switch gate
XD4N L nl VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends level_shifter
