.subckt venbia_open VDDH VDD VSS VREFH VREFL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 HALF CMP_CLK CMP TARGET OUT RANGE CMP_EN FB SEL

* BIAS
XBIAS VDDH VSS vlim ibuf icmp bias
XWLIM vlim VSS cparasitic c=180f                ; limiter line along the eleven shifters

* LEVEL SHIFTERS
XSUP VDDH VDD VSS vlim vsw vswb switch_supply
XWSW vsw VSS cparasitic c=180f                  ; switch driver rails along the eleven shifters
XWSWB vswb VSS cparasitic c=180f
XLS0 VDDH VDD VSS HALF vlim vsw vswb h0 hb0 l0 level_shifter
XLS1 VDDH VDD VSS CODE0 vlim vsw vswb h1 hb1 l1 level_shifter
XLS2 VDDH VDD VSS CODE1 vlim vsw vswb h2 hb2 l2 level_shifter
XLS3 VDDH VDD VSS CODE2 vlim vsw vswb h3 hb3 l3 level_shifter
XLS4 VDDH VDD VSS CODE3 vlim vsw vswb h4 hb4 l4 level_shifter
XLS5 VDDH VDD VSS CODE4 vlim vsw vswb h5 hb5 l5 level_shifter
XLS6 VDDH VDD VSS CODE5 vlim vsw vswb h6 hb6 l6 level_shifter
XLS7 VDDH VDD VSS CODE6 vlim vsw vswb h7 hb7 l7 level_shifter
XLS8 VDDH VDD VSS CODE7 vlim vsw vswb h8 hb8 l8 level_shifter
XLSR VDDH VDD VSS RANGE vlim vsw vswb fine fineb lr level_shifter
XLSE VDDH VDD VSS CMP_EN vlim vsw vswb en enb le level_shifter

* SHIFTER TO SWITCH WIRING
XWH0 h0 VSS cparasitic c=20f
XWHB0 hb0 VSS cparasitic c=20f
XWL0 l0 VSS cparasitic c=20f
XWH1 h1 VSS cparasitic c=20f
XWHB1 hb1 VSS cparasitic c=20f
XWL1 l1 VSS cparasitic c=20f
XWH2 h2 VSS cparasitic c=20f
XWHB2 hb2 VSS cparasitic c=20f
XWL2 l2 VSS cparasitic c=20f
XWH3 h3 VSS cparasitic c=20f
XWHB3 hb3 VSS cparasitic c=20f
XWL3 l3 VSS cparasitic c=20f
XWH4 h4 VSS cparasitic c=20f
XWHB4 hb4 VSS cparasitic c=20f
XWL4 l4 VSS cparasitic c=20f
XWH5 h5 VSS cparasitic c=20f
XWHB5 hb5 VSS cparasitic c=20f
XWL5 l5 VSS cparasitic c=20f
XWH6 h6 VSS cparasitic c=20f
XWHB6 hb6 VSS cparasitic c=20f
XWL6 l6 VSS cparasitic c=20f
XWH7 h7 VSS cparasitic c=20f
XWHB7 hb7 VSS cparasitic c=20f
XWL7 l7 VSS cparasitic c=20f
XWH8 h8 VSS cparasitic c=20f
XWHB8 hb8 VSS cparasitic c=20f
XWL8 l8 VSS cparasitic c=20f
XWF fine VSS cparasitic c=40f                   ; range lines to the selector and the buffer
XWFB fineb VSS cparasitic c=40f
XWLR lr VSS cparasitic c=5f
XWE en VSS cparasitic c=30f                     ; enable lines to the comparator
XWEB enb VSS cparasitic c=30f
XWLE le VSS cparasitic c=5f

* LADDER
XLAD VDDH VSS VREFH VREFL vlad h0 hb0 l0 h1 hb1 l1 h2 hb2 l2 h3 hb3 l3 h4 hb4 l4 h5 hb5 l5 h6 hb6 l6 h7 hb7 l7 h8 hb8 l8 ladder
XWLAD vlad VSS cparasitic c=50f                 ; ladder output to the buffer input

* BUFFER
XBUF VDDH VSS vlad FB TAP OUT ibuf fine fineb buffer
XWOUT OUT VSS cparasitic c=300f                 ; output strap to the anode pad
XWTAP TAP VSS cparasitic c=40f                  ; tap to the selector

* RANGE SELECTOR
XSEL VDDH VSS TAP OUT SEL fine fineb range_select
XWSEL SEL VSS cparasitic c=80f                  ; selector to the comparator and the pair gate

* COMPARATOR
XCMP VDDH VDD VSS SEL TARGET CMP_CLK CMP icmp en enb comparator
XWTGT TARGET VSS cparasitic c=100f              ; target pad to the preamp
XWCLK CMP_CLK VSS cparasitic c=20f
XWCMP CMP VSS cparasitic c=20f
.ends venbia_open

* The loop bench opens the loop between the selector and the pair gate; the
* macro closes it there.
.subckt venbia VDDH VDD VSS VREFH VREFL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 HALF CMP_CLK CMP TARGET OUT RANGE CMP_EN
XCORE VDDH VDD VSS VREFH VREFL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 HALF CMP_CLK CMP TARGET OUT RANGE CMP_EN SEL SEL venbia_open
.ends venbia
