* rhs_cmfb switched-capacitor common-mode feedback, main and aux sense pairs
*.in  OUTP OUTN AUXP AUXN VCM VICM VBCM PHH PHHB PHHE PHHEB PHS PHSB PRE PREB
*.out VCTRL
.subckt rhs_cmfb VDD VSS OUTP OUTN AUXP AUXN VCM VICM VBCM VCTRL PHH PHHB PHHE PHHEB PHS PHSB PRE PREB

* main sense caps, top plate on the control node
XSENSEMP CTLM OUTP cap_cmim w=8.2u l=8.2u m=1 ; 100 fF, 5 % of the 2 pF load
XSENSEMN CTLM OUTN cap_cmim w=8.2u l=8.2u m=1 ; 100 fF, 5 % of the 2 pF load

* main refresh caps
* As large as the sense caps, so a CM error stored under the wake preset halves every period.
XREFRESHMP MAINP_CTL MAINP_OUT cap_cmim w=8.2u l=8.2u m=1 ; 100 fF, as the sense cap
XREFRESHMN MAINN_CTL MAINN_OUT cap_cmim w=8.2u l=8.2u m=1 ; 100 fF, as the sense cap

* main refresh switches, active in the early hold phase
XMAINOUTPN OUTP PHHE MAINP_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XMAINOUTPP OUTP PHHEB MAINP_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XMAINCTLPN CTLM PHHE MAINP_CTL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XMAINCTLPP CTLM PHHEB MAINP_CTL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XMAINREFPN VCM PHS MAINP_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XMAINREFPP VCM PHSB MAINP_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XMAINBIASPN VBCM PHS MAINP_CTL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XMAINBIASPP VBCM PHSB MAINP_CTL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XMAINOUTNN OUTN PHHE MAINN_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XMAINOUTNP OUTN PHHEB MAINN_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XMAINCTLNN CTLM PHHE MAINN_CTL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XMAINCTLNP CTLM PHHEB MAINN_CTL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XMAINREFNN VCM PHS MAINN_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XMAINREFNP VCM PHSB MAINN_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XMAINBIASNN VBCM PHS MAINN_CTL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XMAINBIASNP VBCM PHSB MAINN_CTL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only

* aux sense caps, top plate on the control node
XSENSEAP CTLA AUXP cap_cmim w=4.1u l=4.1u m=1 ; 25 fF, an eighth of the refresh cap
XSENSEAN CTLA AUXN cap_cmim w=4.1u l=4.1u m=1 ; 25 fF, an eighth of the refresh cap

* aux refresh caps
* The preset leaves the op-amp input CM up to 0.1 V under VICM, and through the first-stage
* tail that error reaches the output CM. The refresh caps are therefore large against the
* sense caps, which take nearly all their charge from them in every sample phase.
XREFRESHAP AUXP_CTL AUXP_OUT cap_cmim w=11.6u l=11.6u m=1 ; 200 fF
XREFRESHAN AUXN_CTL AUXN_OUT cap_cmim w=11.6u l=11.6u m=1 ; 200 fF

* aux refresh switches, active in sample
XAUXOUTPN AUXP PHS AUXP_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XAUXOUTPP AUXP PHSB AUXP_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XAUXCTLPN CTLA PHS AUXP_CTL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XAUXCTLPP CTLA PHSB AUXP_CTL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XAUXREFPN VICM PHH AUXP_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XAUXREFPP VICM PHHB AUXP_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XAUXBIASPN VBCM PHH AUXP_CTL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XAUXBIASPP VBCM PHHB AUXP_CTL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XAUXOUTNN AUXN PHS AUXN_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XAUXOUTNP AUXN PHSB AUXN_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XAUXCTLNN CTLA PHS AUXN_CTL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XAUXCTLNP CTLA PHSB AUXN_CTL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XAUXREFNN VICM PHH AUXN_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XAUXREFNP VICM PHHB AUXN_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XAUXBIASNN VBCM PHH AUXN_CTL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XAUXBIASNP VBCM PHHB AUXN_CTL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only

* control mux
XMUXMAINN CTLM PHH VCTRL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives the CM pair gate only
XMUXMAINP CTLM PHHB VCTRL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; drives the CM pair gate only
XMUXAUXN CTLA PHS VCTRL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives the CM pair gate only
XMUXAUXP CTLA PHSB VCTRL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; drives the CM pair gate only

* preset
XPRESETMN VBCM PRE CTLM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, VBCM has little drive
XPRESETMP VBCM PREB CTLM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, VBCM has little drive
XPRESETAN VBCM PRE CTLA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, VBCM has little drive
XPRESETAP VBCM PREB CTLA VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, VBCM has little drive
XPRESETCN VBCM PRE VCTRL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, VBCM has little drive
XPRESETCP VBCM PREB VCTRL VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, VBCM has little drive
* Under PD the hold phase is forced, so the main refresh caps also see the outputs, which the park switches hold at VCM.
XPRESETRPN VCM PRE MAINP_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XPRESETRPP VCM PREB MAINP_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only
XPRESETRNN VCM PRE MAINN_OUT VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; small, Cr only
XPRESETRNP VCM PREB MAINN_OUT VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; small, Cr only

* wire loads
C1 CTLM VSS 5f ; wire load estimate
C2 CTLA VSS 5f ; wire load estimate
C3 VCTRL VSS 10f ; wire load estimate, route to the CM pair
C4 OUTP VSS 3f ; wire load estimate, sense cap bottom plate
C5 OUTN VSS 3f ; wire load estimate, sense cap bottom plate
C6 AUXP VSS 2f ; wire load estimate, sense cap bottom plate
C7 AUXN VSS 2f ; wire load estimate, sense cap bottom plate
.ends
