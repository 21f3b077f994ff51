* rhs_switches sampling switches, sampling capacitors, test mux and park switches
*.in  INP INN VCM VICM PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB TM TMB
.subckt rhs_switches VDD VSS INP INN OUTP OUTN AUXP AUXN O1P O1N MIA MIB XIA XIB RP RN VCM VICM ATBP ATBN
+ PHS PHSB PHP PHPB PHSE PHSEB PHH PHHB PHHE PHHEB PRE PREB TM TMB

* S1 positive side, bootstrapped
XS1P INP GATEP LP VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 ; RON near 50 ohm, flat
XBOOTP TOPP BOTTOMP cap_cmim w=18u l=18u m=1 ; 490 fF, ten times the gate load
XCHARGEP TOPP GATEP VDD TOPP sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; recharges boot cap in hold, well on TOPP
XGROUNDP BOTTOMP PHSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; bottom plate to VSS in hold
XFOLLOWP INP GATEP BOTTOMP VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; bottom plate to input, fast at the boost
XPASSP GATEP CONTROLP TOPP TOPP sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; boot cap onto gate, well on TOPP
XOFFP CONTROLP GATEP TOPP TOPP sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; holds pass device off in hold
XKICKP CONTROLP PHS BOTTOMP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; starts the boost
XTRACKP CONTROLP GATEP BOTTOMP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; keeps pass VSG at VDD
XCASCP GATEP VDD MIDP VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; wide, so MIDP leads the gate down
XLIFTP MIDP PHSB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; MIDP at VDD in sample
XDISCP MIDP PHSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; gate off well inside the gap

* S1 negative side, bootstrapped
XS1N INN GATEN LN VSS sg13_lv_nmos w=16u l=0.13u ng=4 m=1 ; RON near 50 ohm, flat
XBOOTN TOPN BOTTOMN cap_cmim w=18u l=18u m=1 ; 490 fF, ten times the gate load
XCHARGEN TOPN GATEN VDD TOPN sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; recharges boot cap in hold, well on TOPN
XGROUNDN BOTTOMN PHSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; bottom plate to VSS in hold
XFOLLOWN INN GATEN BOTTOMN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; bottom plate to input, fast at the boost
XPASSN GATEN CONTROLN TOPN TOPN sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; boot cap onto gate, well on TOPN
XOFFN CONTROLN GATEN TOPN TOPN sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; holds pass device off in hold
XKICKN CONTROLN PHS BOTTOMN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; starts the boost
XTRACKN CONTROLN GATEN BOTTOMN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; keeps pass VSG at VDD
XCASCN GATEN VDD MIDN VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1 ; wide, so MIDN leads the gate down
XLIFTN MIDN PHSB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; MIDN at VDD in sample
XDISCN MIDN PHSB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; gate off well inside the gap

* sampling capacitors, top plate on the op-amp input
XCP RP LP cap_cmim w=27.7u l=27.7u m=1 ; 1.15 pF
XCN RN LN cap_cmim w=27.7u l=27.7u m=1 ; 1.15 pF

* S6
XS6 RP PHP RN VSS sg13_lv_nmos w=12u l=0.13u ng=4 m=1 ; 1 ns charge transfer in phi_p

* S2 with dummies on the aux input
XS2NA O1N PHSE XIA VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; high-impedance load
XS2PA O1N PHSEB XIA VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; pairs the NMOS at 0.6 V
XS2DNA XIA PHSEB XIA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; half-size dummy
XS2DPA XIA PHSE XIA VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; half-size dummy
XS2NB O1P PHSE XIB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; high-impedance load
XS2PB O1P PHSEB XIB VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; pairs the NMOS at 0.6 V
XS2DNB XIB PHSEB XIB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; half-size dummy
XS2DPB XIB PHSE XIB VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; half-size dummy

* S3 with dummies on the op-amp input
* S3 is a transmission gate because VICM sits near mid-rail, where at ss and 0 C an NMOS
* alone of this width is about 6 kohm and puts a pole with C inside the sampling loop.
XS3NP AUXP PHSE RP VSS sg13_lv_nmos w=28u l=0.13u ng=8 m=1 ; sampling-loop pole with C above 100 MHz at cold
XS3PP AUXP PHSEB RP VDD sg13_lv_pmos w=28u l=0.13u ng=8 m=1 ; carries S3 at cold, where the NMOS is near threshold
XS3DNP RP PHSEB RP VSS sg13_lv_nmos w=14u l=0.13u ng=4 m=1 ; half-size dummy
XS3DPP RP PHSE RP VDD sg13_lv_pmos w=14u l=0.13u ng=4 m=1 ; half-size dummy
XS3NN AUXN PHSE RN VSS sg13_lv_nmos w=28u l=0.13u ng=8 m=1 ; sampling-loop pole with C above 100 MHz at cold
XS3PN AUXN PHSEB RN VDD sg13_lv_pmos w=28u l=0.13u ng=8 m=1 ; carries S3 at cold, where the NMOS is near threshold
XS3DNN RN PHSEB RN VSS sg13_lv_nmos w=14u l=0.13u ng=4 m=1 ; half-size dummy
XS3DPN RN PHSE RN VDD sg13_lv_pmos w=14u l=0.13u ng=4 m=1 ; half-size dummy

* S4 positive side, bootstrapped on the hold phase
* The gate rides VDD above the plate side, so the channel charge that S4 drops as it opens
* does not follow the output and cancels between the sides. The boot cap's bottom plate
* follows LP rather than the output, so its own charge lands on the plate, which S1
* overwrites next.
XS4P OUTP GATE4P LP VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; little charge, pm_hold at cold still rises
XBOOT4P TOP4P BOTTOM4P cap_cmim w=10u l=10u m=1 ; 150 fF, gate at 85 % of VDD above the plate
XCHARGE4P TOP4P GATE4P VDD TOP4P sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; recharges boot cap in sample, well on TOP4P
XGROUND4P BOTTOM4P PHHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; bottom plate to VSS in sample
XFOLLOW4P LP GATE4P BOTTOM4P VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; bottom plate to the plate side
XPASS4P GATE4P CONTROL4P TOP4P TOP4P sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; narrow, so the top plate lags the falling gate, well on TOP4P
XOFF4P CONTROL4P GATE4P TOP4P TOP4P sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; holds pass device off in sample and cuts it off as the gate falls
XKICK4P CONTROL4P PHH BOTTOM4P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; starts the boost
XTRACK4P CONTROL4P GATE4P BOTTOM4P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; keeps pass VSG at VDD
XCASC4P GATE4P VDD MID4P VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; wide, so MID4P leads the gate down
XLIFT4P MID4P PHHB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; MID4P at VDD in hold
XDISC4P MID4P PHHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; fast gate fall, so the boot charge stays off the output

* S4 negative side, bootstrapped on the hold phase
XS4N OUTN GATE4N LN VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; little charge, pm_hold at cold still rises
XBOOT4N TOP4N BOTTOM4N cap_cmim w=10u l=10u m=1 ; 150 fF, gate at 85 % of VDD above the plate
XCHARGE4N TOP4N GATE4N VDD TOP4N sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; recharges boot cap in sample, well on TOP4N
XGROUND4N BOTTOM4N PHHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; bottom plate to VSS in sample
XFOLLOW4N LN GATE4N BOTTOM4N VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; bottom plate to the plate side
XPASS4N GATE4N CONTROL4N TOP4N TOP4N sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; narrow, so the top plate lags the falling gate, well on TOP4N
XOFF4N CONTROL4N GATE4N TOP4N TOP4N sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; holds pass device off in sample and cuts it off as the gate falls
XKICK4N CONTROL4N PHH BOTTOM4N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; starts the boost
XTRACK4N CONTROL4N GATE4N BOTTOM4N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; keeps pass VSG at VDD
XCASC4N GATE4N VDD MID4N VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; wide, so MID4N leads the gate down
XLIFT4N MID4N PHHB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; MID4N at VDD in hold
XDISC4N MID4N PHHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; fast gate fall, so the boot charge stays off the output

* S5 with dummies on the main stage input, opened early so S4's charge never reaches the output
XS5NA O1N PHHE MIA VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; in series with the main Miller loop, about 7 kohm at cold
XS5PA O1N PHHEB MIA VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ; pairs the NMOS at 0.6 V
XS5DNA MIA PHHEB MIA VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; half-size dummy
XS5DPA MIA PHHE MIA VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; half-size dummy
XS5NB O1P PHHE MIB VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; in series with the main Miller loop, about 7 kohm at cold
XS5PB O1P PHHEB MIB VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ; pairs the NMOS at 0.6 V
XS5DNB MIB PHHEB MIB VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; half-size dummy
XS5DPB MIB PHHE MIB VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; half-size dummy

* test mux
XTESTNP AUXP TM ATBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; 5 pF bus, tau under 5 ns
XTESTPP AUXP TMB ATBP VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; 5 pF bus, tau under 5 ns
XTESTNN AUXN TM ATBN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; 5 pF bus, tau under 5 ns
XTESTPN AUXN TMB ATBN VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ; 5 pF bus, tau under 5 ns

* park
XPARKNOP OUTP PRE VCM VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1 ; about 200 ohm, wins against the main stage
XPARKPOP OUTP PREB VCM VDD sg13_lv_pmos w=20u l=0.13u ng=8 m=1 ; about 200 ohm, wins against the main stage
XPARKNON OUTN PRE VCM VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1 ; about 200 ohm, wins against the main stage
XPARKPON OUTN PREB VCM VDD sg13_lv_pmos w=20u l=0.13u ng=8 m=1 ; about 200 ohm, wins against the main stage
* The auxiliary outputs and the op-amp inputs park at VCM, not VICM. The live auxiliary
* stage would drag the weak VICM line down and stall the bias start-up, and VCM lies
* within 60 mV of VICM, inside the pair's working range.
XPARKNAP AUXP PRE VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; holds against 30 uA
XPARKPAP AUXP PREB VCM VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ; holds against 30 uA
XPARKNAN AUXN PRE VCM VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1 ; holds against 30 uA
XPARKPAN AUXN PREB VCM VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ; holds against 30 uA
XPARKNRP RP PRE VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; gate and plate only
XPARKPRP RP PREB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; gate and plate only
XPARKNRN RN PRE VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; gate and plate only
XPARKPRN RN PREB VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; gate and plate only

* wire loads
C1 LP VSS 25f ; wire load estimate, CP bottom plate
C2 LN VSS 25f ; wire load estimate, CN bottom plate
C3 RP VSS 5f ; wire load estimate
C4 RN VSS 5f ; wire load estimate
C5 BOTTOMP VSS 12f ; wire load estimate, boot cap bottom plate
C6 BOTTOMN VSS 12f ; wire load estimate, boot cap bottom plate
C7 GATEP VSS 3f ; wire load estimate
C8 GATEN VSS 3f ; wire load estimate
C9 TOPP VSS 2f ; wire load estimate
C10 TOPN VSS 2f ; wire load estimate
C11 OUTP VSS 10f ; wire load estimate
C12 OUTN VSS 10f ; wire load estimate
C13 AUXP VSS 5f ; wire load estimate
C14 AUXN VSS 5f ; wire load estimate
C15 BOTTOM4P VSS 4f ; wire load estimate, boot cap bottom plate
C16 BOTTOM4N VSS 4f ; wire load estimate, boot cap bottom plate
C17 GATE4P VSS 2f ; wire load estimate
C18 GATE4N VSS 2f ; wire load estimate
C19 TOP4P VSS 1f ; wire load estimate
C20 TOP4N VSS 1f ; wire load estimate
C21 MID4P VSS 2f ; wire load estimate
C22 MID4N VSS 2f ; wire load estimate
C23 CONTROL4P VSS 1f ; wire load estimate
C24 CONTROL4N VSS 1f ; wire load estimate
.ends
