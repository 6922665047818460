.subckt gmpump VREG VDD VSS VA_P VA_N VB_P VB_N CKS0 CKS1 EN_SS TRIM1 TRIM0 IP II IB

* BIAS
XMB0 IB IB VSS VSS sg13_hv_nmos w=10u l=2u ng=5 as=4p ad=4p ps=28u pd=28u      ; 50 uA diode from bgr, 2 um units
C_w0 IB VSS 20f                                                                 ; 200 um Metal2 from bgr
XMB1 VBP IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; a fifth of IB: 10 uA reference for the tails
XMB2 VBP VBP VREG VREG sg13_hv_pmos w=8u l=2u ng=2 as=3.2p ad=3.2p ps=20u pd=20u ; tail diode, one tail's size
C_wb VBP VSS 8f                                                                 ; 40 um Metal2 to four tails

* BANK A CORE
XMTAP SAP VBP VREG VREG sg13_hv_pmos w=8u l=2u ng=2 as=3.2p ad=3.2p ps=20u pd=20u ; 10 uA half tail, long L against VREG ripple
XMTAN SAN VBP VREG VREG sg13_hv_pmos w=8u l=2u ng=2 as=3.2p ad=3.2p ps=20u pd=20u ; 10 uA half tail
* R_D is rppd, as lpf's R_P is, and the tails carry bgr's PTAT current, so G_P R_P is close to a ratio of rppd values
* over process and temperature. G_P alone then follows rppd's sheet corner, 10 % low at ss and 8 % high at ff
* (failure note 251).
XRDA SAP SAN VSS rppd w=0.5u l=21.4u b=0                                      ; R_D 11.1 kohm, with the pair's 2/gm of 28 kohm: G_P 66 uA/V at 0.34 V held, the loop's common gain window's middle
XMAP DAP VA_P SAP SAP sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; hv: Vsg 0.87 V lifts the sources, Vds 0.1 V over Vdsat at 0.25 V held
XMAN DAN VA_N SAN SAN sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; own n-well at its source: no body effect
XSAPL NP CKS0 DAP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; to the load while A holds (CKS0 low)
XSAPD MP CKS1 DAP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; to the dump while A tracks (CKS1 low)
XSANL NN CKS0 DAN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; 4 um: 30 mV on, so the pair stays saturated at ss's held level
XSAND MN CKS1 DAN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
C_wa1 SAP VSS 3f                                                                ; 15 um Metal1 per core node
C_wa2 SAN VSS 3f
C_wa3 DAP VSS 2f
C_wa4 DAN VSS 2f

* BANK B CORE
XMTBP SBP VBP VREG VREG sg13_hv_pmos w=8u l=2u ng=2 as=3.2p ad=3.2p ps=20u pd=20u
XMTBN SBN VBP VREG VREG sg13_hv_pmos w=8u l=2u ng=2 as=3.2p ad=3.2p ps=20u pd=20u
XRDB SBP SBN VSS rppd w=0.5u l=21.4u b=0
XMBP DBP VB_P SBP SBP sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMBN DBN VB_N SBN SBN sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XSBPL NP CKS1 DBP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; to the load while B holds (CKS1 low)
XSBPD MP CKS0 DBP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u ; both paths on in the non-overlap gap
XSBNL NN CKS1 DBN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XSBND MN CKS0 DBN VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
C_wb1 SBP VSS 3f
C_wb2 SBN VSS 3f
C_wb3 DBP VSS 2f
C_wb4 DBN VSS 2f

* LOAD AND DUMP DIODES
* The mirrors' units are 1/1 um, not 2/2 um, so that each output follows a new held sample within about 2.5 ns at the
* same W/L. With 2 um units the outputs lagged 4.7 to 5.8 ns, most of a 5 ns hold, and the closed loop rose over 8 MHz.
XDNP NP NP VSS VSS sg13_hv_nmos w=12u l=1u ng=12 as=4.8p ad=4.8p ps=35u pd=35u ; 12 units of 1/1 um: 0.70 V keeps the pair saturated
XDNN NN NN VSS VSS sg13_hv_nmos w=12u l=1u ng=12 as=4.8p ad=4.8p ps=35u pd=35u
XDMP MP MP VSS VSS sg13_hv_nmos w=12u l=1u ng=12 as=4.8p ad=4.8p ps=35u pd=35u ; dump copies hold the tracking pair's drains at the load's level
XDMN MN MN VSS VSS sg13_hv_nmos w=12u l=1u ng=12 as=4.8p ad=4.8p ps=35u pd=35u
C_wn1 NP VSS 10f                                                                ; 50 um Metal2 to the output mirrors
C_wn2 NN VSS 10f

* ENABLE
* EN_SS only steers currents that already flow: the mirrors stay biased, and each output device is switched between
* its output and DUMP. A pair's two gates share one on level, so the switch holds its drain node at the same
* voltage on either side (HN and LP below), and each pair makes before it breaks.
* The level shift is a pull-down against a 10 uA source rather than a latch: it has one operating point, which the
* whole deck's needs.
XLN1 LX EN_SS VSS VSS sg13_hv_nmos w=6u l=0.45u ng=3 as=2.4p ad=2.4p ps=14u pd=14u   ; level shift to VREG
XLP1 LX VBP VREG VREG sg13_hv_pmos w=8u l=2u ng=2 as=3.2p ad=3.2p ps=20u pd=20u       ; 10 uA, one tail
XHN1 ENH LX VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; from the fast-falling side
XHP1 ENH LX VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XHN2 ENBH ENH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XHP2 ENBH ENH VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XHN3 ENH2 ENBH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XHP3 ENH2 ENBH VREG VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
C_wh1 ENH VSS 2f                                                                ; 10 um Metal1
C_wh2 ENBH VSS 2f
C_wh3 ENH2 VSS 2f

* SWITCH GATE DRIVERS
* The sink switches' gates swing 0 to HN and the source switches' VREG to LP. The sinks start to share their
* current with the output at the first gate and the sources at the second, and both leave DUMP at the third, so that
* neither side's current reaches the output much ahead of the other's.
XGN1 NGON LX VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  ; sink to the output, first
XGP1 NGON LX HN VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XGN2 NGD ENH2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; sink from DUMP, with the source
XGP2 NGD ENH2 HN VREG sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XGN3 PGON ENH LP VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; source to the output
XGP3 PGON ENH VREG VREG sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XGN4 PGD ENBH LP VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; source from DUMP
XGP4 PGD ENBH VREG VREG sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
C_wg1 NGON VSS 3f                                                               ; 15 um Metal1 to both outputs' switches
C_wg2 NGD VSS 3f
C_wg3 PGON VSS 3f
C_wg4 PGD VSS 3f

* SWITCH ON LEVELS
* HN is a load diode's VGS plus a switch's, so an on sink switch holds its sink's drain near NP, as the load diode
* does; LP does the same for the sources against PD. Both are decoupled against the drivers' gate charge.
* The replicas run at 10 uA, twice the outputs' current density since the tails went to 10 uA, which sets HN a little
* high and LP a little low. At the outputs' density the loop bench's settling deck found no operating point at ff
* (failure note 243).
XHB1 HN VBP VREG VREG sg13_hv_pmos w=8u l=2u ng=2 as=3.2p ad=3.2p ps=20u pd=20u      ; 10 uA, one tail
XHB2 HN HN HM VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u   ; a sink switch at 10 uA
XHB3 HM HM VSS VSS sg13_hv_nmos w=6u l=1u ng=6 as=2.4p ad=2.4p ps=18u pd=18u          ; half a load diode
XCHN HN VSS cap_cmim w=26u l=26u                                                     ; 1 pF
XLB1 LP IB VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u       ; 10 uA, a fifth of IB
XLB2 LP LP LM VREG sg13_hv_pmos w=6u l=0.45u ng=2 as=2.4p ad=1.8p ps=13u pd=9.6u    ; half a source switch
XLB3 LM LM VREG VREG sg13_hv_pmos w=6u l=1u ng=3 as=2.4p ad=2.4p ps=17u pd=17u       ; half the I path's source diode
XCLP LP VREG cap_cmim w=36u l=36u                                                    ; 2 pF against the source drivers' larger gates
C_whn HN VSS 3f                                                                      ; 15 um Metal1
C_wlp LP VSS 3f

* TRIM GATES
XIT00 T0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIT01 T0B TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XIT10 T1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XIT11 T1B TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP0N NP TRIM0 NP0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; TRIM0 units join the load gate
XGP0P NP T0B NP0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP0K NP0 T0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u ; or are held off
XGN0N NN TRIM0 NN0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGN0P NN T0B NN0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGN0K NN0 T0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGP1N NP TRIM1 NP1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u ; TRIM1 units, twice TRIM0's
XGP1P NP T1B NP1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGP1K NP1 T1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XGN1N NN TRIM1 NN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGN1P NN T1B NN1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XGN1K NN1 T1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* P OUTPUT: 16 units at TRIM 01 (12 fixed, 4 on TRIM0, 8 on TRIM1), 4/3 of the load
XSP0 SKP NP VSS VSS sg13_hv_nmos w=12u l=1u ng=12 as=4.8p ad=4.8p ps=35u pd=35u  ; sink, takes the P-gate side
XSP1 SKP NP0 VSS VSS sg13_hv_nmos w=4u l=1u ng=4 as=1.6p ad=1.6p ps=12u pd=12u
XSP2 SKP NP1 VSS VSS sg13_hv_nmos w=8u l=1u ng=8 as=3.2p ad=3.2p ps=24u pd=24u
XFP0 FPD NN VSS VSS sg13_hv_nmos w=12u l=1u ng=12 as=4.8p ad=4.8p ps=35u pd=35u  ; feed of the source mirror, the N-gate side
XFP1 FPD NN0 VSS VSS sg13_hv_nmos w=4u l=1u ng=4 as=1.6p ad=1.6p ps=12u pd=12u
XFP2 FPD NN1 VSS VSS sg13_hv_nmos w=8u l=1u ng=8 as=3.2p ad=3.2p ps=24u pd=24u
XPDP PD PD VREG VREG sg13_hv_pmos w=16u l=1u ng=8 as=6.4p ad=6.4p ps=44u pd=44u ; 1:1 source mirror, 0.45 V left at 2.0 V out
XPOP SCP PD VREG VREG sg13_hv_pmos w=16u l=1u ng=8 as=6.4p ad=6.4p ps=44u pd=44u
XCFP PD HN FPD VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=1.2p ps=9.6u pd=5.2u   ; holds the feed's drain at NN, as the sink's at NP
XWPN IP NGON SKP VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=1.2p ps=9.6u pd=5.2u ; sink to IP
XWPND DUMP NGD SKP VSS sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=1.2p ps=9.6u pd=5.2u ; or to DUMP
XWPP IP PGON SCP VREG sg13_hv_pmos w=16u l=0.45u ng=4 as=6.4p ad=4.8p ps=26u pd=19u ; source to IP
XWPPD DUMP PGD SCP VREG sg13_hv_pmos w=16u l=0.45u ng=4 as=6.4p ad=4.8p ps=26u pd=19u ; or to DUMP
* Half-size dummies in antiphase take back the on switches' overlap and channel charge, some 10 fC from the PMOS alone.
XDPN IP NGD IP VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XDPP IP PGD IP VREG sg13_hv_pmos w=8u l=0.45u ng=2 as=3.2p ad=2.4p ps=17u pd=12u
C_wp1 PD VSS 6f                                                                 ; 30 um Metal2
C_wp2 IP VSS 10f                                                                ; 50 um Metal3 to lpf
C_wp3 SKP VSS 2f                                                                ; 10 um Metal1 to the switches
C_wp4 SCP VSS 2f

* I OUTPUT: 12 units at TRIM 01 (9 fixed, 3 on TRIM0, 6 on TRIM1), equal to the load
XSI0 SKI NP VSS VSS sg13_hv_nmos w=9u l=1u ng=9 as=3.6p ad=3.6p ps=27u pd=27u
XSI1 SKI NP0 VSS VSS sg13_hv_nmos w=3u l=1u ng=3 as=1.2p ad=1.2p ps=9.5u pd=9.5u
XSI2 SKI NP1 VSS VSS sg13_hv_nmos w=6u l=1u ng=6 as=2.4p ad=2.4p ps=18u pd=18u
XFI0 FID NN VSS VSS sg13_hv_nmos w=9u l=1u ng=9 as=3.6p ad=3.6p ps=27u pd=27u
XFI1 FID NN0 VSS VSS sg13_hv_nmos w=3u l=1u ng=3 as=1.2p ad=1.2p ps=9.5u pd=9.5u
XFI2 FID NN1 VSS VSS sg13_hv_nmos w=6u l=1u ng=6 as=2.4p ad=2.4p ps=18u pd=18u
XPDI ID ID VREG VREG sg13_hv_pmos w=12u l=1u ng=6 as=4.8p ad=4.8p ps=33u pd=33u
XPOI SCI ID VREG VREG sg13_hv_pmos w=12u l=1u ng=6 as=4.8p ad=4.8p ps=33u pd=33u
XCFI ID HN FID VSS sg13_hv_nmos w=3u l=0.45u ng=2 as=1.2p ad=0.9p ps=7.6u pd=4.2u
XWIN II NGON SKI VSS sg13_hv_nmos w=3u l=0.45u ng=2 as=1.2p ad=0.9p ps=7.6u pd=4.2u
XWIND DUMP NGD SKI VSS sg13_hv_nmos w=3u l=0.45u ng=2 as=1.2p ad=0.9p ps=7.6u pd=4.2u
XWIP II PGON SCI VREG sg13_hv_pmos w=12u l=0.45u ng=3 as=4.8p ad=3.6p ps=19u pd=14u
XWIPD DUMP PGD SCI VREG sg13_hv_pmos w=12u l=0.45u ng=3 as=4.8p ad=3.6p ps=19u pd=14u
XDIN II NGD II VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
XDIP II PGD II VREG sg13_hv_pmos w=6u l=0.45u ng=2 as=2.4p ad=1.8p ps=13u pd=9.6u
C_wi1 ID VSS 6f                                                                 ; 30 um Metal2
C_wi2 II VSS 10f                                                                ; 50 um Metal3 to lpf
C_wi3 SKI VSS 2f                                                                ; 10 um Metal1 to the switches
C_wi4 SCI VSS 2f

* DUMP
* DUMP sits at VREG/2, where lpf holds VB, well inside the range over which the switches hold their drains.
XRU1 VREG DUMP VSS rppd w=0.5u l=76u b=0                                        ; 40 kohm: 31 uA, 20 kohm against the dumped difference
XRU2 DUMP VSS VSS rppd w=0.5u l=76u b=0
C_wu DUMP VSS 4f                                                                ; 20 um Metal1 to the four dump switches

.ends gmpump
