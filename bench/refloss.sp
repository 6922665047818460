* refloss bench: refbuf and refdet through a loss of REF, loaded as in tally_lock and clocking the logic

* REFERENCE PATH
Xrefbuf vdd 0 ref ckr cks0 cks1 refbuf
Xrefdet vdd 0 ckr lost refdet
C_wck0 cks0 0 12f
C_wck1 cks1 0 10f
C_wckr ckr 0 6f

* SWITCH BIAS
* The sampler switches' sources and drains sit at the re-bias level of sspd and lockdet, VDD/4 from the same
* divider and capacitor, so their gates take the charge they take in the top.
XRB1 vdd cm 0 rhigh w=0.5u l=27.7u b=0
XRB2 cm 0 0 rhigh w=0.5u l=9.17u b=0
XCB cm 0 cap_cmim w=20u l=20u

* PHASE 0 NEXT STAGES
* The gates on CKS0 and CKS1 are those of the top at its sizes. sspd and lockdet each give a local complement with
* two charge dummies on it and two n switch gates (m=2 and m=4 below), lockdet three comparator enables and the
* clock gates of its decision flops (three p and three n a phase), and gmpump four bank-select gates. The CLK_CFG buffer hangs on CKS0 with its pad load, and the logic is the d_cosim instance.
* On a 60 ns deck at typ with REF undisturbed, CKS0 and CKS1 crossed VDD/2 within 0.6 ps, and their 20-80 % edges
* came within 0.2 ps, of the same deck with sspd and lockdet themselves on the clocks.
XN0I ck0b cks0 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u
XP0I ck0b cks0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XN0D cm ck0b cm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=4 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XN0S cm cks0 cm 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=4 as=1.8p ad=1.2p ps=13.2u pd=8.6u
C_w0b ck0b 0 6f
XP0E vdd cks0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XP0B vdd cks0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XP0L vdd cks0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XN0L 0 cks0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=3 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMC1 ckcfg_b cks0 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMC2 ckcfg_b cks0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMC3 clk_cfg ckcfg_b 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=3p ad=3p ps=21.2u pd=21.2u
XMC4 clk_cfg ckcfg_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=6p ad=6p ps=42u pd=42u
C_wckb ckcfg_b 0 2f
C_wckcfg clk_cfg 0 4f
C_clk_cfg clk_cfg 0 200f           ; a routed clock or a pad, as in the loop bench

* PHASE 1 NEXT STAGES
XN1I ck1b cks1 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=2 as=0.9p ad=0.9p ps=7.2u pd=7.2u
XP1I ck1b cks1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XN1D cm ck1b cm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=4 as=0.9p ad=0.9p ps=6.6u pd=6.6u
XN1S cm cks1 cm 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=4 as=1.8p ad=1.2p ps=13.2u pd=8.6u
C_w1b ck1b 0 6f
XP1E vdd cks1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=3 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XP1B vdd cks1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=4 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XP1L vdd cks1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=3 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XN1L 0 cks1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=3 as=0.09p ad=0.09p ps=1.2u pd=1.2u

* CKR NEXT STAGE
* pfd's clock inverter on R and the inverter after it; refdet is the real one above.
XNRI ckrb ckr 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XPRI ckrb ckr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XNRL 0 ckrb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XPRL vdd ckrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* START AND ANALYSIS
* refdet's timer starts cleared, as if an edge had just left it, so that REF_LOST is low from the operating point and
* the logic's hold is clear before the loss. The truncation tolerance is set back to ngspice's own 7, at which the
* lockdet bench's loss decks run, since ngspice cuts it to 1 for a deck with d_cosim in it (failure note 132).
.ic v(xrefdet.t)=0
.options method=trap xtrtol=7
