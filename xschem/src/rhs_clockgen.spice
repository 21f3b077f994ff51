* rhs_clockgen: phase generator, wake preset and power-on reset
* typed out by tools/gen_clockgen.py; edit the generator
*.in CLK PD PARK TCON
*.out PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PRE PREB PDI PDIB TM TMB
.subckt rhs_clockgen VDD VSS CLK PD PARK TCON PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PRE PREB PDI PDIB TM TMB

* input buffers
XM1 clk_n CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; clock input
XM2 clk_n CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; clock input
XM3 clk_buf clk_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM4 clk_buf clk_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM5 pd_n PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; power-down input
XM6 pd_n PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; power-down input
XM7 pd_buf pd_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM8 pd_buf pd_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9 park_n PARK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; park input
XM10 park_n PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; park input
XM11 park_buf park_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM12 park_buf park_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM13 tcon_n TCON VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; test mux input
XM14 tcon_n TCON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; test mux input
XM15 tcon_buf tcon_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM16 tcon_buf tcon_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* static outputs
XM17 PDI pd_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PDI driver
XM18 PDI pd_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PDI driver
XM19 PDIB pd_buf VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PDIB driver
XM20 PDIB pd_buf VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PDIB driver
XM21 TM tcon_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; TM driver
XM22 TM tcon_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; TM driver
XM23 TMB tcon_buf VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; TMB driver
XM24 TMB tcon_buf VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; TMB driver

* phase request
XM25 s_enable clk_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM26 s_enable pd_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM27 s_enable park_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM28 s_enable_s1 park_buf VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM29 s_enable_s2 pd_buf s_enable_s1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM30 s_enable clk_buf s_enable_s2 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM31 h_enable s_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM32 h_enable s_enable VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* non-overlap core
XM33 s_core_n s_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM34 s_core_n phh_low VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM35 s_core_n_s1 phh_low VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM36 s_core_n s_enable s_core_n_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM37 s_core s_core_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM38 s_core s_core_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM39 phh_n h_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM40 phh_n phs_low VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM41 phh_n_s1 phs_low VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM42 phh_n h_enable phh_n_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; hold waits for PHS low

* pre-phase delay
* An rppd and MIM RC sets the pre-phase, because starved inverters spread too far over corners.
XM43 delay_drive s_core VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM44 delay_drive s_core VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR1 delay_drive delay_rc VSS rppd w=0.5u l=88u b=0 m=1 ; pre-phase resistor, low TC
XC1 delay_rc VSS cap_cmim w=8u l=8u m=1 ; pre-phase capacitor
C1 delay_rc VSS 1.92f ; wire load estimate, MIM bottom plate
XM45 pre_end delay_rc VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ; long channel, slow input edge
XM46 pre_end delay_rc VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; long channel, slow input edge
XM47 pre_end_n pre_end VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM48 pre_end_n pre_end VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* phase logic
XM49 php_n s_core VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM50 php_n pre_end_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM51 php_n_s1 pre_end_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM52 php_n s_core php_n_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM53 phse_n s_core VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM54 phse_n pre_end VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM55 phse_n php_low VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM56 phse_n_s1 php_low VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM57 phse_n_s2 pre_end phse_n_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM58 phse_n s_core phse_n_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM59 phs_n s_core VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; PHS outlasts PHSE
XM60 phs_n phse_high VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; PHS outlasts PHSE
XM61 phs_n_s1 phse_high VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PHS outlasts PHSE
XM62 phs_n s_core phs_n_s1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PHS outlasts PHSE

* feedback from the phase lines
* Taken at the loaded lines, so every gap includes the driver delays.
XM63 phh_delay1 PHH VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1 ; non-overlap delay
XM64 phh_delay1 PHH VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; non-overlap delay
XM65 phh_delay2 phh_delay1 VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
XM66 phh_delay2 phh_delay1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM67 phh_low phh_delay2 VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
XM68 phh_low phh_delay2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM69 phs_delay1 PHS VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1 ; non-overlap delay
XM70 phs_delay1 PHS VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; non-overlap delay
XM71 phs_delay2 phs_delay1 VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
XM72 phs_delay2 phs_delay1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM73 phs_low phs_delay2 VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
XM74 phs_low phs_delay2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM75 php_delay1 PHP VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1 ; PHP to PHSE gap
XM76 php_delay1 PHP VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; PHP to PHSE gap
XM77 php_delay2 php_delay1 VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
XM78 php_delay2 php_delay1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM79 php_low php_delay2 VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
XM80 php_low php_delay2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM81 phse_delay1 PHSE VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1 ; PHSE to PHS gap
XM82 phse_delay1 PHSE VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; PHSE to PHS gap
XM83 phse_high phse_delay1 VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1 m=1
XM84 phse_high phse_delay1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1

* phase drivers
XM85 phs_a phs_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM86 phs_a phs_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM87 phs_b phs_a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM88 phs_b phs_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM89 PHS phs_b VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM90 PHS phs_b VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM91 phsb_a phs_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM92 phsb_a phs_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM93 PHSB phsb_a VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM94 PHSB phsb_a VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM95 php_a php_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM96 php_a php_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM97 php_b php_a VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM98 php_b php_a VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM99 PHP php_b VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM100 PHP php_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM101 phpb_a php_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM102 phpb_a php_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM103 PHPB phpb_a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM104 PHPB phpb_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM105 phse_a phse_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM106 phse_a phse_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM107 phse_b phse_a VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM108 phse_b phse_a VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM109 PHSE phse_b VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM110 PHSE phse_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM111 phseb_a phse_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM112 phseb_a phse_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM113 PHSEB phseb_a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM114 PHSEB phseb_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM115 phh_a phh_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM116 phh_a phh_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM117 phh_b phh_a VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM118 phh_b phh_a VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM119 PHH phh_b VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM120 PHH phh_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM121 phhb_a phh_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM122 phhb_a phh_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM123 PHHB phhb_a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM124 PHHB phhb_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver

* power-on reset
* The node charges through a long PMOS and lags VDD, so the counter stays cleared during
* the supply ramp. The diode PMOS empties it when VDD drops.
XM125 por_mid VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1 ; weak charge path
XM126 por_node VSS por_mid VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1 ; weak charge path
XM127 VSS por_node VSS VSS sg13_lv_nmos w=5u l=5u ng=1 m=1 ; MOS capacitor
XM128 VDD VDD por_node por_node sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; discharge diode, body at source
* Schmitt trigger
XM129 por_up por_node VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 ; Schmitt trigger
XM130 por_raw por_node por_up VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XM131 por_up por_raw VSS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; Schmitt feedback
XM132 por_down por_node VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; Schmitt trigger
XM133 por_raw por_node por_down VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XM134 por_down por_raw VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; Schmitt feedback
XM135 por_n por_raw VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM136 por_n por_raw VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM137 por por_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM138 por por_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* wake preset counter
XM139 clear_n pd_buf VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; counter clear
XM140 clear_n por VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; counter clear
XM141 clear_n_s1 por VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; counter clear
XM142 clear_n pd_buf clear_n_s1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; counter clear
* The counter clocks on CLK and PHH, so the preset is released only once PHH is high.
XM143 count_clk_n clk_buf VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM144 count_clk_n PHH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM145 count_clk_n_s1 PHH VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM146 count_clk_n clk_buf count_clk_n_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM147 count_clk count_clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM148 count_clk count_clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* first stage, six-NAND D flip-flop with clear
XM149 first_n1 first_n4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM150 first_n1 first_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM151 first_n1_s1 first_n2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM152 first_n1 first_n4 first_n1_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM153 first_n2 first_n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM154 first_n2 clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM155 first_n2 count_clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM156 first_n2_s1 count_clk VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM157 first_n2_s2 clear_n first_n2_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM158 first_n2 first_n1 first_n2_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM159 first_n3 first_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM160 first_n3 count_clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM161 first_n3 first_n4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM162 first_n3_s1 first_n4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM163 first_n3_s2 count_clk first_n3_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM164 first_n3 first_n2 first_n3_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM165 first_n4 first_n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM166 first_n4 clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM167 first_n4_s1 clear_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM168 first_n4 first_n3 first_n4_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM169 first_q first_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM170 first_q first_qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM171 first_q_s1 first_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM172 first_q first_n2 first_q_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM173 first_qb first_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM174 first_qb first_n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM175 first_qb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM176 first_qb_s1 clear_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM177 first_qb_s2 first_n3 first_qb_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM178 first_qb first_q first_qb_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
* second stage, six-NAND D flip-flop with clear
XM179 second_n1 second_n4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM180 second_n1 second_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM181 second_n1_s1 second_n2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM182 second_n1 second_n4 second_n1_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM183 second_n2 second_n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM184 second_n2 clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM185 second_n2 count_clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM186 second_n2_s1 count_clk VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM187 second_n2_s2 clear_n second_n2_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM188 second_n2 second_n1 second_n2_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM189 second_n3 second_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM190 second_n3 count_clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM191 second_n3 second_n4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM192 second_n3_s1 second_n4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM193 second_n3_s2 count_clk second_n3_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM194 second_n3 second_n2 second_n3_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM195 second_n4 second_n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM196 second_n4 clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM197 second_n4 first_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM198 second_n4_s1 first_q VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM199 second_n4_s2 clear_n second_n4_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM200 second_n4 second_n3 second_n4_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM201 second_q second_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM202 second_q second_qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM203 second_q_s1 second_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM204 second_q second_n2 second_q_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM205 second_qb second_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM206 second_qb second_n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM207 second_qb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM208 second_qb_s1 clear_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM209 second_qb_s2 second_n3 second_qb_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM210 second_qb second_q second_qb_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
* third stage, six-NAND D flip-flop with clear
XM211 third_n1 third_n4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM212 third_n1 third_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM213 third_n1_s1 third_n2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM214 third_n1 third_n4 third_n1_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM215 third_n2 third_n1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM216 third_n2 clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM217 third_n2 count_clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM218 third_n2_s1 count_clk VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM219 third_n2_s2 clear_n third_n2_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM220 third_n2 third_n1 third_n2_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM221 third_n3 third_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM222 third_n3 count_clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM223 third_n3 third_n4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM224 third_n3_s1 third_n4 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM225 third_n3_s2 count_clk third_n3_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM226 third_n3 third_n2 third_n3_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM227 third_n4 third_n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM228 third_n4 clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM229 third_n4 second_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM230 third_n4_s1 second_q VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM231 third_n4_s2 clear_n third_n4_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM232 third_n4 third_n3 third_n4_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM233 third_q third_n2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM234 third_q third_qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM235 third_q_s1 third_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM236 third_q third_n2 third_q_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM237 third_qb third_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM238 third_qb third_n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM239 third_qb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM240 third_qb_s1 clear_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM241 third_qb_s2 third_n3 third_qb_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM242 third_qb third_q third_qb_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XM243 preset_q third_qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM244 preset_q third_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM245 preset_qb preset_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM246 preset_qb preset_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM247 PRE preset_q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PRE driver
XM248 PRE preset_q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PRE driver
XM249 PREB preset_qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PREB driver
XM250 PREB preset_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PREB driver

* wire load estimates
C2 s_core VSS 2f ; wire load estimate
C3 phs_n VSS 2f ; wire load estimate
C4 php_n VSS 2f ; wire load estimate
C5 phse_n VSS 2f ; wire load estimate
C6 phh_n VSS 2f ; wire load estimate
C7 clk_buf VSS 2f ; wire load estimate
C8 count_clk VSS 2f ; wire load estimate
.ends
