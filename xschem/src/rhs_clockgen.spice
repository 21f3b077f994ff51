* rhs_clockgen: phase generator, wake preset and power-on reset
* typed out by tools/gen_clockgen.py; edit the generator
*.in CLK PD PARK TCON
*.out PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB PDI PDIB TM TMB
.subckt rhs_clockgen VDD VSS CLK PD PARK TCON PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB PDI PDIB TM TMB

* input buffers
XM1 clk_n CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; clock input
XM2 clk_n CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; clock input
XM3 clk_buf clk_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM4 clk_buf clk_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM5 pd_n PD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; power-down input
XM6 pd_n PD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; power-down input
XM7 PDI pd_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PDI driver
XM8 PDI pd_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PDI driver
XM9 PDIB PDI VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PDIB driver
XM10 PDIB PDI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PDIB driver
XM11 park_n PARK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; park input
XM12 park_n PARK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; park input
XM13 tcon_n TCON VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; test mux input
XM14 tcon_n TCON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; test mux input
XM15 TM tcon_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; TM driver
XM16 TM tcon_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; TM driver
XM17 TMB TM VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; TMB driver
XM18 TMB TM VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; TMB driver

* phase request
XM19 h_enable clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM20 h_enable pd_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM21 h_enable park_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM22 h_enable_s1 park_n VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM23 h_enable_s2 pd_n h_enable_s1 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM24 h_enable clk_n h_enable_s2 VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM25 s_enable h_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM26 s_enable h_enable VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* non-overlap core
XM27 s_core_n s_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM28 s_core_n phh_low VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM29 s_core_n_s1 phh_low VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM30 s_core_n s_enable s_core_n_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM31 s_core s_core_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM32 s_core s_core_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM33 phhe_n h_enable VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM34 phhe_n phs_low VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM35 phhe_n_s1 phs_low VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM36 phhe_n h_enable phhe_n_s1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; hold waits for PHS low

* pre-phase delay
* An rppd and MIM RC sets the pre-phase, because starved inverters spread too far over corners.
XM37 delay_drive s_core VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM38 delay_drive s_core VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR1 delay_drive delay_rc VSS rppd w=0.5u l=88u b=0 m=1 ; pre-phase resistor, low TC
XC1 delay_rc VSS cap_cmim w=8u l=8u m=1 ; pre-phase capacitor
XM39 pre_end delay_rc VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ; long channel, slow input edge
XM40 pre_end delay_rc VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; long channel, slow input edge
XM41 pre_end_n pre_end VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM42 pre_end_n pre_end VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* phase logic
XM43 php_n s_core VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM44 php_n pre_end_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM45 php_n_s1 pre_end_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM46 php_n s_core php_n_s1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM47 phse_n s_core VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM48 phse_n pre_end VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM49 phse_n php_low VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM50 phse_n_s1 php_low VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM51 phse_n_s2 pre_end phse_n_s1 VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM52 phse_n s_core phse_n_s2 VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 m=1 ; PHSE after PHP is low
XM53 phs_n s_core VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; PHS outlasts PHSE
XM54 phs_n phse_high VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; PHS outlasts PHSE
XM55 phs_n_s1 phse_high VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; PHS outlasts PHSE
XM56 phs_n s_core phs_n_s1 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; PHS outlasts PHSE
* PHH rises with PHHE and falls after it, so S5 and the main refresh open before S4.
XM57 phh_n PHHE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; PHH outlasts PHHE
XM58 phh_n phhe_high VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; PHH outlasts PHHE
XM59 phh_n_s1 phhe_high VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; PHH outlasts PHHE
XM60 phh_n PHHE phh_n_s1 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; PHH outlasts PHHE

* feedback from the phase lines
* Taken at the loaded lines, so every gap includes the driver delays.
XM61 phh_low PHH VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ; non-overlap delay
XM62 phh_low PHH VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; non-overlap delay
XC2 phh_low VSS cap_cmim w=6u l=6u m=1 ; delay load
XM63 phs_low PHS VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ; non-overlap delay
XM64 phs_low PHS VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; non-overlap delay
XC3 phs_low VSS cap_cmim w=6u l=6u m=1 ; delay load
XM65 php_low PHP VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ; PHP to PHSE gap
XM66 php_low PHP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; PHP to PHSE gap
XC4 php_low VSS cap_cmim w=4.6u l=4.6u m=1 ; delay load
XM67 phse_high PHSEB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ; PHSE to PHS gap
XM68 phse_high PHSEB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; PHSE to PHS gap
XC5 phse_high VSS cap_cmim w=4.6u l=4.6u m=1 ; delay load
XM69 phhe_high PHHEB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ; PHHE to PHH gap
XM70 phhe_high PHHEB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; PHHE to PHH gap
XC6 phhe_high VSS cap_cmim w=4.6u l=4.6u m=1 ; delay load

* phase drivers
XM71 PHS phs_n VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM72 PHS phs_n VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM73 phsb_a phs_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM74 phsb_a phs_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM75 PHSB phsb_a VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM76 PHSB phsb_a VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM77 PHP php_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM78 PHP php_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM79 phpb_a php_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM80 phpb_a php_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM81 PHPB phpb_a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM82 PHPB phpb_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM83 PHSE phse_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM84 PHSE phse_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM85 phseb_a phse_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XM86 phseb_a phse_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XM87 PHSEB phseb_a VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; phase line driver
XM88 PHSEB phseb_a VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1 ; phase line driver
XM89 PHH phh_n VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1 ; S4 and refresh lines
XM90 PHH phh_n VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=4 m=1 ; S4 and refresh lines
XM91 phhb_a phh_n VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XM92 phhb_a phh_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM93 PHHB phhb_a VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1 ; S4 and refresh lines
XM94 PHHB phhb_a VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=4 m=1 ; S4 and refresh lines
XM95 PHHE phhe_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; S5 and main refresh lines
XM96 PHHE phhe_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; S5 and main refresh lines
XM97 phheb_a phhe_n VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM98 phheb_a phhe_n VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XM99 PHHEB phheb_a VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; S5 and main refresh lines
XM100 PHHEB phheb_a VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; S5 and main refresh lines

* power-on reset
* The node charges through a long PMOS and lags VDD, so the counter stays cleared during
* the supply ramp. The diode PMOS empties it when VDD drops.
XM101 por_mid VSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1 ; weak charge path
XM102 por_node VSS por_mid VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1 ; weak charge path
XM103 VSS por_node VSS VSS sg13_lv_nmos w=5u l=5u ng=1 m=1 ; MOS capacitor
XM104 VDD VDD por_node por_node sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; discharge diode, body at source
* Schmitt trigger
XM105 por_up por_node VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 ; Schmitt trigger
XM106 por_raw por_node por_up VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
XM107 por_up por_raw VSS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; Schmitt feedback
XM108 por_down por_node VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 ; Schmitt trigger
XM109 por_raw por_node por_down VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XM110 por_down por_raw VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; Schmitt feedback

* wake preset counter
* Four flip-flops with clear count rising CLK edges inside hold, so the preset is released
* only once PHH is high. Four edges give the bias 300 ns after PD falls, which it needs at
* the cold corner before the replicas under the preset are at their levels.
XM111 clear_n PDI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; counter clear
XM112 clear_n por_raw VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; counter clear
XM113 clear_n_s1 por_raw VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; counter clear
XM114 clear_n PDI clear_n_s1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; counter clear
XM115 count_clk_n clk_buf VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM116 count_clk_n PHH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM117 count_clk_n_s1 PHH VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM118 count_clk_n clk_buf count_clk_n_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM119 count_clk count_clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM120 count_clk count_clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM121 clear clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM122 clear clear_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* first stage
XM123 first_m count_clk_n VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM124 first_m count_clk VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM125 first_mn first_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM126 first_mn clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM127 first_mn_s1 clear_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM128 first_mn first_m first_mn_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM129 first_mb first_mn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM130 first_mb first_mn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM131 first_m count_clk first_mb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM132 first_m count_clk_n first_mb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM133 first_s count_clk first_mn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM134 first_s count_clk_n first_mn VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM135 first_q first_s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM136 first_q clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM137 first_q_s1 clear VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM138 first_q first_s first_q_s1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM139 first_qb first_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM140 first_qb first_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM141 first_s count_clk_n first_qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM142 first_s count_clk first_qb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* second stage
XM143 second_m count_clk_n first_q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM144 second_m count_clk first_q VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM145 second_mn second_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM146 second_mn clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM147 second_mn_s1 clear_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM148 second_mn second_m second_mn_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM149 second_mb second_mn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM150 second_mb second_mn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM151 second_m count_clk second_mb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM152 second_m count_clk_n second_mb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM153 second_s count_clk second_mn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM154 second_s count_clk_n second_mn VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM155 second_q second_s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM156 second_q clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM157 second_q_s1 clear VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM158 second_q second_s second_q_s1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM159 second_qb second_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM160 second_qb second_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM161 second_s count_clk_n second_qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM162 second_s count_clk second_qb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* third stage
XM163 third_m count_clk_n second_q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM164 third_m count_clk second_q VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM165 third_mn third_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM166 third_mn clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM167 third_mn_s1 clear_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM168 third_mn third_m third_mn_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM169 third_mb third_mn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM170 third_mb third_mn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM171 third_m count_clk third_mb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM172 third_m count_clk_n third_mb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM173 third_s count_clk third_mn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM174 third_s count_clk_n third_mn VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM175 third_q third_s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM176 third_q clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM177 third_q_s1 clear VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM178 third_q third_s third_q_s1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM179 third_qb third_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM180 third_qb third_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM181 third_s count_clk_n third_qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM182 third_s count_clk third_qb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* fourth stage
XM183 fourth_m count_clk_n third_q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM184 fourth_m count_clk third_q VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM185 fourth_mn fourth_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM186 fourth_mn clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM187 fourth_mn_s1 clear_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM188 fourth_mn fourth_m fourth_mn_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM189 fourth_mb fourth_mn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM190 fourth_mb fourth_mn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM191 fourth_m count_clk fourth_mb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM192 fourth_m count_clk_n fourth_mb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM193 fourth_s count_clk fourth_mn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM194 fourth_s count_clk_n fourth_mn VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM195 fourth_q fourth_s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM196 fourth_q clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM197 fourth_q_s1 clear VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM198 fourth_q fourth_s fourth_q_s1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM199 fourth_qb fourth_q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM200 fourth_qb fourth_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM201 fourth_s count_clk_n fourth_qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM202 fourth_s count_clk fourth_qb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM203 PRE fourth_q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PRE driver
XM204 PRE fourth_q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PRE driver
XM205 PREB fourth_qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PREB driver
XM206 PREB fourth_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PREB driver

* wire load estimates
C1 s_core VSS 2f ; wire load estimate
C2 phs_n VSS 2f ; wire load estimate
C3 php_n VSS 2f ; wire load estimate
C4 phse_n VSS 2f ; wire load estimate
C5 phh_n VSS 2f ; wire load estimate
C6 phhe_n VSS 2f ; wire load estimate
C7 clk_buf VSS 2f ; wire load estimate
C8 count_clk VSS 2f ; wire load estimate
C9 delay_rc VSS 1.92f ; wire load estimate, MIM bottom plate
.ends
