.subckt tally_lock VDDH VDD VSS REF CKI_P CKI_N CKQ_P CKQ_N RST_N LOCK CLK_CFG RG_ADDR1 RG_ADDR0
+ RG_WDATA7 RG_WDATA6 RG_WDATA5 RG_WDATA4 RG_WDATA3 RG_WDATA2 RG_WDATA1 RG_WDATA0 RG_WE
+ RG_RDATA7 RG_RDATA6 RG_RDATA5 RG_RDATA4 RG_RDATA3 RG_RDATA2 RG_RDATA1 RG_RDATA0

* SUPPLY AND BIAS
* The regulator and bandgap are enabled whenever VDD is up; the sequencer waits for PG.
Xbgr VDDH VSS VDD VBG IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 bgr
Xldo VDDH VDD VSS VBG VDD VREG PG ldo

* OSCILLATOR AND OUTPUTS
Xvco VREG VSS TANKP TANKN VP VI B2_H B1_H B0_H EN_H_H IB0 vco
Xvcobuf VREG VSS TANKP TANKN SP SN vcobuf
Xdiv2q VREG VSS TANKP TANKN IP IN QP QN TAPP TAPN IB1 div2q
Xspinei VREG VSS IP IN CKI_P CKI_N IB2 spinebuf
Xspineq VREG VSS QP QN CKQ_P CKQ_N IB3 spinebuf
C_wip IP VSS 6f                   ; 30 um Metal3 to the I spine buffer
C_win IN VSS 6f
C_wqp QP VSS 6f                   ; 30 um Metal3 to the Q spine buffer
C_wqn QN VSS 6f

* HELPER DIVIDER CHAIN
* The TSPC resets are held low: the logic reads the chain's states before and after each count.
Xdiv2h1 VREG VSS TAPP TAPN H1P H1N EN_H_H IB6 div2h
Xdiv2h2 VREG VSS H1P H1N H2P H2N EN_H_H IB7 div2h
Xcml2cmos VREG VDD VSS H2P H2N CNT_EN DIVCK cml2cmos
Xdiv4 VDD VSS DIVCK VSS FBCK DIVQ0 DIVQ1 tspcdiv4
Xcount VDD VSS FBCK VSS CNT_CLK tspc2
C_wtap TAPP VSS 5f                ; 25 um Metal3 tap to the first div2h
C_wtan TAPN VSS 5f
C_wfb FBCK VSS 8f                 ; 40 um Metal2 to the PFD and the count flop

* REFERENCE PATH AND SAMPLERS
Xrefbuf VDD VSS REF CKR CKS0 CKS1 refbuf
Xrefdet VDD VSS CKR REF_LOST refdet
Xsspd VDD VSS SP SN CKS0 CKS1 VA_P VA_N VB_P VB_N sspd
Xlockdet VDD VSS SP SN CKS0 CKS1 LD_RST FLAG CMP lockdet
C_wsp SP VSS 8f                   ; 40 um Metal3 follower to both sampler pairs
C_wsn SN VSS 8f
C_wck0 CKS0 VSS 12f               ; 60 um Metal2 phase 0 to sspd, lockdet, gmpump and the logic
C_wck1 CKS1 VSS 10f               ; 50 um Metal2 phase 1 to sspd, lockdet and gmpump
C_wckr CKR VSS 6f                 ; 30 um Metal2 to refdet and the PFD

* CLOCK OUT
* CLK_CFG is CKS0 through its own buffer, so that whatever loads the port (a pad, a routed clock) neither slows the
* sampling edges nor couples onto them. Sized for 200 fF outside the IP.
XMC1 ckcfg_b CKS0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u       ; some 14 fF of gate, a tenth of what CKS0 drives
XMC2 ckcfg_b CKS0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMC3 CLK_CFG ckcfg_b VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3p ad=3p ps=21.2u pd=21.2u  ; taper of 5 into the 200 fF outside
XMC4 CLK_CFG ckcfg_b VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=6p ad=6p ps=42u pd=42u
C_wckb ckcfg_b VSS 2f             ; 10 um Metal1 between the stages
C_wckcfg CLK_CFG VSS 4f           ; 20 um Metal2 to the port

* PUMPS AND FILTER
Xgmpump VREG VDD VSS VA_P VA_N VB_P VB_N CKS0 CKS1 EN_SS TRIM1 TRIM0 IPUMP IINT IB4 gmpump
Xlpf VREG VSS IPUMP IINT VP VI VC BYP_H PRE_H lpf
Xpfd VDD VSS CKR FBCK PFD_EN UP DN pfd
Xfllpump VREG VDD VSS UP DN EN_FLL VI IB5 fllpump
Xvimon VREG VDD VSS VI VIM_EN LO HI vimon
C_wvp VP VSS 4f                   ; 20 um Metal2 filter to the P varactor
C_wvi VI VSS 4f                   ; 20 um Metal2 filter to the I varactor, fllpump and vimon
C_wva VA_P VSS 2f                 ; 10 um Metal2 held samples to the pump
C_wvan VA_N VSS 2f
C_wvb VB_P VSS 2f
C_wvbn VB_N VSS 2f

* CONTROL BITS TO VREG
Xlvb2 VDD VREG VSS BANK2 B2_H lvlup
Xlvb1 VDD VREG VSS BANK1 B1_H lvlup
Xlvb0 VDD VREG VSS BANK0 B0_H lvlup
Xlvenh VDD VREG VSS EN_H EN_H_H lvlup
Xlvbyp VDD VREG VSS BYP BYP_H lvlup
Xlvpre VDD VREG VSS PRE PRE_H lvlup

* LOGIC
Xlogic VDD VSS CKS0 RST_N PG FLAG CMP LO HI REF_LOST CNT_CLK DIVQ0 DIVQ1 RG_ADDR1 RG_ADDR0
+ RG_WDATA7 RG_WDATA6 RG_WDATA5 RG_WDATA4 RG_WDATA3 RG_WDATA2 RG_WDATA1 RG_WDATA0 RG_WE
+ EN_SS EN_FLL BYP PRE EN_H BANK2 BANK1 BANK0 TRIM1 TRIM0 LD_RST CNT_EN PFD_EN VIM_EN LOCK
+ RG_RDATA7 RG_RDATA6 RG_RDATA5 RG_RDATA4 RG_RDATA3 RG_RDATA2 RG_RDATA1 RG_RDATA0 tally_logic
.ends tally_lock
