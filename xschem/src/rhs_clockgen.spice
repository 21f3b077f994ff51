* rhs_clockgen: phase generator, wake preset and power-on reset
* typed out by tools/gen_clockgen.py; edit the generator
*.in CLK PD PARK TCON
*.out PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB PDI PDIB TM TMB
.subckt rhs_clockgen VDD VSS CLK PD PARK TCON PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB PDI PDIB TM TMB

* inputs
XM1 s_enable CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM2 s_enable PD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM3 s_enable PARK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM4 s_enable_s1 PARK VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM5 s_enable_s2 PD s_enable_s1 VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM6 s_enable CLK s_enable_s2 VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1 ; PD and PARK force hold
XM7 PDIB PD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PDIB driver
XM8 PDIB PD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PDIB driver
XM9 PDI PDIB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PDI driver
XM10 PDI PDIB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PDI driver
XM11 TMB TCON VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; TMB driver
XM12 TMB TCON VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; TMB driver
XM13 TM TMB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; TM driver
XM14 TM TMB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; TM driver

* sample request
XM15 s_core_n s_enable VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM16 s_core_n hold_off VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM17 s_core_n_s1 hold_off VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM18 s_core_n s_enable s_core_n_s1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; sample waits for PHH low
XM19 s_core s_core_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM20 s_core s_core_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1

* pre-phase delay
* An rppd and MIM RC sets the pre-phase, because starved inverters spread too far over corners.
XR1 s_core_n delay_rc VSS rppd w=0.5u l=98u b=0 m=1 ; pre-phase resistor, low TC
XC1 delay_rc VSS cap_cmim w=8u l=8u m=1 ; pre-phase capacitor
XM21 pre_end delay_rc VDD VDD sg13_lv_pmos w=1.2u l=0.3u ng=1 m=1 ; long channel, slow input edge
XM22 pre_end delay_rc VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 m=1 ; long channel, slow input edge

* phase gates and line drivers
* Each gate drives one line of its pair and an inverter the other. Every gate waits on the
* later line of the pair before it, so each gap includes both lines.
XM23 PHP s_core_n VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM24 PHP pre_end VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM25 php_s1 pre_end VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM26 PHP s_core_n php_s1 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; PHP until the delay ends
XM27 PHPB PHP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XM28 PHPB PHP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM29 PHSEB s_core VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; PHSE after PHP is low
XM30 PHSEB pre_end VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; PHSE after PHP is low
XM31 PHSEB pre_off VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1 ; PHSE after PHP is low
XM32 phseb_s1 pre_off VSS VSS sg13_lv_nmos w=5.4u l=0.13u ng=2 m=1 ; PHSE after PHP is low
XM33 phseb_s2 pre_end phseb_s1 VSS sg13_lv_nmos w=5.4u l=0.13u ng=2 m=1 ; PHSE after PHP is low
XM34 PHSEB s_core phseb_s2 VSS sg13_lv_nmos w=5.4u l=0.13u ng=2 m=1 ; PHSE after PHP is low
XM35 PHSE PHSEB VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XM36 PHSE PHSEB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XM37 PHSB s_core VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=4 m=1 ; PHS outlasts PHSE
XM38 PHSB early_on VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=4 m=1 ; PHS outlasts PHSE
XM39 phsb_s1 early_on VDD VDD sg13_lv_pmos w=10.8u l=0.13u ng=4 m=1 ; PHS outlasts PHSE
XM40 PHSB s_core phsb_s1 VDD sg13_lv_pmos w=10.8u l=0.13u ng=4 m=1 ; PHS outlasts PHSE
XM41 PHS PHSB VDD VDD sg13_lv_pmos w=7.2u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM42 PHS PHSB VSS VSS sg13_lv_nmos w=3.6u l=0.13u ng=4 m=1 ; PHS line with bootstraps
XM43 PHHE s_enable VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM44 PHHE sample_on VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM45 phhe_s1 sample_on VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM46 PHHE s_enable phhe_s1 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; hold waits for PHS low
XM47 PHHEB PHHE VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XM48 PHHEB PHHE VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
* PHH rises with PHHE and falls after it, so S5 and the main refresh open before S4.
XM49 PHH PHHEB VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1 ; S4 and refresh lines
XM50 PHH hold_early_off VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1 ; S4 and refresh lines
XM51 phh_s1 hold_early_off VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=4 m=1 ; S4 and refresh lines
XM52 PHH PHHEB phh_s1 VSS sg13_lv_nmos w=7.2u l=0.13u ng=4 m=1 ; S4 and refresh lines
XM53 PHHB PHH VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1
XM54 PHHB PHH VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=4 m=1

* non-overlap delays
XR2 PHHB hold_off VSS rppd w=0.5u l=56u b=0 m=1 ; PHH to PHS gap
XC2 hold_off VSS cap_cmim w=5u l=5u m=1 ; delay load
XR3 PHS sample_on VSS rppd w=0.5u l=80u b=0 m=1 ; PHS to PHH gap
XC3 sample_on VSS cap_cmim w=5u l=5u m=1 ; delay load
XR4 PHPB pre_off VSS rppd w=0.5u l=33u b=0 m=1 ; PHP to PHSE gap
XC4 pre_off VSS cap_cmim w=5u l=5u m=1 ; delay load
XR5 PHSE early_on VSS rppd w=0.5u l=33u b=0 m=1 ; PHSE to PHS lead
XC5 early_on VSS cap_cmim w=5u l=5u m=1 ; delay load
XR6 PHHEB hold_early_off VSS rppd w=0.5u l=33u b=0 m=1 ; PHHE to PHH lead
XC6 hold_early_off VSS cap_cmim w=5u l=5u m=1 ; delay load

* power-on reset
* The node charges through a long PMOS and lags VDD, so the counter stays cleared during
* the supply ramp. The diode PMOS empties it when VDD drops.
XM55 por_node VSS VDD VDD sg13_lv_pmos w=0.15u l=24u ng=1 m=1 ; weak charge path
XCPOR por_node VSS cap_cmim w=12u l=12u m=1 ; reset capacitor
XM56 VDD VDD por_node por_node sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; discharge diode, body at source
* A weak NMOS puts the trip point near VDD less a PMOS threshold. That is lower where the
* charge path is slower, so the reset ends at about the same time at every corner.
XM57 por_raw por_node VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 ; high threshold
XM58 por_raw por_node VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 m=1 ; high threshold
XM59 por_node por_raw VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; snaps the node to VDD once it trips

* wake preset counter
* Eight latches count rising CLK edges inside hold, so the preset is released only once PHH
* is high. Four edges give the bias 300 ns after PD falls, which it needs at the cold corner
* before the replicas under the preset are at their levels. The latches hold a thermometer
* code, so each is only ever set by its stack and cleared by clear_n, which needs no clock.
XM60 clear_n PDI VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; counter clear
XM61 clear_n por_raw VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; counter clear
XM62 clear_n_s1 por_raw VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; counter clear
XM63 clear_n PDI clear_n_s1 VDD sg13_lv_pmos w=4.8u l=0.13u ng=1 m=1 ; counter clear
XM64 count_clk_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM65 count_clk_n PHH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM66 count_clk_n_s1 PHH VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM67 count_clk_n CLK count_clk_n_s1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; count edges inside hold
XM68 count_clk count_clk_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM69 count_clk count_clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM70 first_m first_mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM71 first_m first_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM72 first_mb first_m VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the set stack
XM73 first_mb first_m VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the clear
XM74 first_mb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear
XM75 first_mb clear_n first_m_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM76 first_m_s1 count_clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM77 first_q first_qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM78 first_q first_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM79 first_qb first_q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the set stack
XM80 first_qb first_q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the clear
XM81 first_qb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear
XM82 first_qb first_m first_q_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM83 first_q_s1 count_clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM84 second_m second_mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM85 second_m second_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM86 second_mb second_m VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the set stack
XM87 second_mb second_m VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the clear
XM88 second_mb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear
XM89 second_mb first_q second_m_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM90 second_m_s1 count_clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM91 second_q second_qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM92 second_q second_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM93 second_qb second_q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the set stack
XM94 second_qb second_q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the clear
XM95 second_qb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear
XM96 second_qb second_m second_q_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM97 second_q_s1 count_clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM98 third_m third_mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM99 third_m third_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM100 third_mb third_m VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the set stack
XM101 third_mb third_m VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the clear
XM102 third_mb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear
XM103 third_mb second_q third_m_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM104 third_m_s1 count_clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM105 third_q third_qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM106 third_q third_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM107 third_qb third_q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the set stack
XM108 third_qb third_q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the clear
XM109 third_qb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear
XM110 third_qb third_m third_q_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM111 third_q_s1 count_clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM112 fourth_m fourth_mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM113 fourth_m fourth_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM114 fourth_mb fourth_m VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the set stack
XM115 fourth_mb fourth_m VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the clear
XM116 fourth_mb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear
XM117 fourth_mb third_q fourth_m_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM118 fourth_m_s1 count_clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM119 fourth_q fourth_qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM120 fourth_q fourth_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM121 fourth_qb fourth_q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the set stack
XM122 fourth_qb fourth_q VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1 ; weak, loses to the clear
XM123 fourth_qb clear_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clear
XM124 fourth_qb fourth_m fourth_q_s1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM125 fourth_q_s1 count_clk VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; set stack
XM126 PRE fourth_q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PRE driver
XM127 PRE fourth_q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PRE driver
XM128 PREB fourth_qb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; PREB driver
XM129 PREB fourth_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; PREB driver

* wire load estimates
C1 s_enable VSS 2f ; wire load estimate
C2 s_core_n VSS 2f ; wire load estimate
C3 s_core VSS 2f ; wire load estimate
C4 pre_end VSS 2f ; wire load estimate
C5 count_clk_n VSS 2f ; wire load estimate
C6 count_clk VSS 2f ; wire load estimate
C7 clear_n VSS 2f ; wire load estimate
C8 delay_rc VSS 1.92f ; wire load estimate, MIM bottom plate
C9 hold_off VSS 0.75f ; wire load estimate, MIM bottom plate
C10 sample_on VSS 0.75f ; wire load estimate, MIM bottom plate
C11 pre_off VSS 0.75f ; wire load estimate, MIM bottom plate
C12 early_on VSS 0.75f ; wire load estimate, MIM bottom plate
C13 hold_early_off VSS 0.75f ; wire load estimate, MIM bottom plate
C14 por_node VSS 4.32f ; wire load estimate, MIM bottom plate
.ends
