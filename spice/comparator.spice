.subckt comparator VDDH VDD VSS INP INN CLK OUT ICMP

* BIAS MIRROR
Mdiode ICMP ICMP VDDH VDDH sg13_hv_pmos w=8u l=2u
Mtail1 TAIL ICMP VDDH VDDH sg13_hv_pmos w=8u l=2u
Mtail2 TAIL ICMP VDDH VDDH sg13_hv_pmos w=8u l=2u
Mtail3 TAIL ICMP VDDH VDDH sg13_hv_pmos w=8u l=2u
Mtail4 TAIL ICMP VDDH VDDH sg13_hv_pmos w=8u l=2u

* PREAMPLIFIER
Minp DP INP TAIL TAIL sg13_hv_pmos w=120u l=3.2u ng=8
Minn DN INN TAIL TAIL sg13_hv_pmos w=120u l=3.2u ng=8
Rloadp DP VSS VSS rppd w=2u l=24u b=7
Rloadn DN VSS VSS rppd w=2u l=24u b=7

* CLOCK INVERTER
Mclkp CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
Mclkn CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* STRONGARM LATCH
Mlt TS CLKB VDD VDD sg13_lv_pmos w=4u l=0.5u
Mlp XP DP TS VDD sg13_lv_pmos w=4u l=1u
Mln XN DN TS VDD sg13_lv_pmos w=4u l=1u
Mcp OA OB XP VDD sg13_lv_pmos w=2u l=0.5u
Mcn OB OA XN VDD sg13_lv_pmos w=2u l=0.5u
Mdp OA OB VSS VSS sg13_lv_nmos w=1u l=0.5u
Mdn OB OA VSS VSS sg13_lv_nmos w=1u l=0.5u
Mrap OA CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Mran OB CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Mrxp XP CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Mrxn XN CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SR LATCH
Msp SB OA VDD VDD sg13_lv_pmos w=1u l=0.13u
Msn SB OA VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Mrp RB OB VDD VDD sg13_lv_pmos w=1u l=0.13u
Mrn RB OB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
Mq1p Q SB VDD VDD sg13_lv_pmos w=1u l=0.13u
Mq2p Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u
Mq1n Q SB QS VSS sg13_lv_nmos w=1u l=0.13u
Mq2n QS QB VSS VSS sg13_lv_nmos w=1u l=0.13u
Mb1p QB RB VDD VDD sg13_lv_pmos w=1u l=0.13u
Mb2p QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
Mb1n QB RB BS VSS sg13_lv_nmos w=1u l=0.13u
Mb2n BS Q VSS VSS sg13_lv_nmos w=1u l=0.13u

* OUTPUT DRIVER
Mop OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u
Mon OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends comparator
