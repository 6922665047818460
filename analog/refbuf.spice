.subckt refbuf VDD VSS REF CKR CKS0 CKS1

* INPUT COUPLING AND BIAS
* The input is biased from a shorted replica of the first stage, not from its own output: a feedback resistor would
* servo the duty cycle to V_trip/VDD and slide the crossing along the 100 ps edge.
XC1 REF in cap_cmim w=20u l=20u                  ; 0.6 pF: 20x the first gate, so the 0.8 V pp edge arrives almost whole
XR1 in vt VSS rhigh w=0.5u l=7.2u b=0            ; 20 kohm: 12 ns with C1, droop 80 mV a half period (equal on both halves)
XM1 a1 in VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    ; first stage: 8 V/ns input slope into 30 fF
XM2 a1 in VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u  ; 2.5x n puts the trip near VDD/2
XM3 vt vt VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; replica of M1/M2 at 1/5, shorted: V_trip for 40 uA
XM4 vt vt VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* GAIN AND EDGE RESTORE
* The second stage has its trip point about 0.1 V below the first's, so that a lost reference with no noise parks
* the chain at the rails; the 0.8 V pp input swamps the skew. Tens of millivolts of noise at in still beat the skew,
* so the sampling clocks may chatter after a loss, and CKR takes its own branch below.
XM5 a2 a1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u    ; n-heavy: trip skewed low
XM6 a2 a1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=0.9p ad=0.9p ps=6.6u pd=6.6u    ; 1:1 with n
XM7 a3 a2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    ; drives the dummy and flop clock stages
XM8 a3 a2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM9 ckd a3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; dummy CKR driver: a3 keeps its load
XM10 ckd a3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM11 ck a3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; flop clock (ck), a3 is its complement
XM12 ck a3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* CKR BRANCH
* CKR comes from a Schmitt trigger on in, with thresholds about 0.15 V either side of vt. A lost reference leaves
* in at vt, inside the band, so CKR holds its last level and refdet's timer runs out. M9/M10 on a3 are a dummy driver
* into C2, a copy of CKR's load, so that the sampling edges stay where the loop's preset phase was calibrated.
XM73 sn1 in VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u  ; input stacks: 3 fF more on in
XM74 sr in sn1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM75 VDD sr sn1 VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.06p ad=0.06p ps=1u pd=1u      ; feedback: upper threshold vt + 0.15 V
XM76 sp1 in VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
XM77 sr in sp1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
XM78 VSS sr sp1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u  ; feedback: lower threshold vt - 0.15 V
XM79 r1 sr VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u  ; taper of 2 a stage to the driver
XM80 r1 sr VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM81 r2 r1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM82 r2 r1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM83 CKR r2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u  ; CKR driver: 20 fF load in 25 ps
XM84 CKR r2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XC2 ckd VSS cap_cmim w=4u l=4u                    ; 24 fF: CKR's wire, refdet and the PFD

* TOGGLE FLOP
* Both latches are written differentially (two transmission gates into a weak cross-coupled pair), so Q and QB
* move together on the rising edge of ck and the two banks' sampling edges leave the flop at the same time.
* master, transparent while ck is low
XM13 qb ck m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; write gates: overpower the keeper 4:1
XM14 qb a3 m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM15 q ck m2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM16 q a3 m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM17 m2 m1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keepers, long l
XM18 m2 m1 VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; 0.4 against 0.3: a defined start-up state
XM19 m1 m2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM20 m1 m2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM21 n1 m1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; master buffers drive the slave gates
XM22 n1 m1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM23 n2 m2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM24 n2 m2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* slave, transparent while ck is high
XM25 n2 ck s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u    ; write gates
XM26 n2 a3 s1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM27 n1 ck s2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM28 n1 a3 s2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM29 s2 s1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u ; weak keepers
XM30 s2 s1 VDD VDD sg13_lv_pmos w=0.4u l=0.5u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM31 s1 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM32 s1 s2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XM33 qb s1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; outputs: equal loads on q and qb
XM34 qb s1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM35 q s2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM36 q s2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* NON-OVERLAP
* CKS0 = q AND q delayed: it falls with q at once and rises after the delay line, so the gap between one phase
* falling and the other rising is the four-inverter delay (about 80 ps at typ).
XM37 qd1 q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; gap delay line, minimum inverters
XM38 qd1 q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM39 qd2 qd1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM40 qd2 qd1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM41 qd3 qd2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM42 qd3 qd2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM43 qd4 qd3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM44 qd4 qd3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM45 qbd1 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM46 qbd1 qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM47 qbd2 qbd1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM48 qbd2 qbd1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM49 qbd3 qbd2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM50 qbd3 qbd2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XM51 qbd4 qbd3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XM52 qbd4 qbd3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* phase 0 gate: the fast input q sits on the output side of the n stack
XM53 x0 q x0m VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u    ; 2x n for the series stack
XM54 x0m qd4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM55 x0 q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u     ; pulls x0 up when q falls: the sampling edge
XM56 x0 qd4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* phase 1 gate, a copy on qb
XM57 x1 qb x1m VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM58 x1m qbd4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM59 x1 qb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM60 x1 qbd4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* SWITCH DRIVERS
* Taper of 3 a stage into about 120 fF (sspd and lockdet switches, the pump's bank select, the logic clock, wire).
XM61 y0 x0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM62 y0 x0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM63 z0 y0 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM64 z0 y0 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.6p ad=3.6p ps=26u pd=26u
XM65 CKS0 z0 VSS VSS sg13_lv_nmos w=18u l=0.13u ng=6 as=5.4p ad=5.4p ps=39u pd=39u    ; 120 fF in 30 ps at ss, with a 3x taper from the gate
XM66 CKS0 z0 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=12 as=10.8p ad=10.8p ps=78u pd=78u
XM67 y1 x1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XM68 y1 x1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XM69 z1 y1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=1.8p ps=13.2u pd=13.2u
XM70 z1 y1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.6p ad=3.6p ps=26u pd=26u
XM71 CKS1 z1 VSS VSS sg13_lv_nmos w=18u l=0.13u ng=6 as=5.4p ad=5.4p ps=39u pd=39u
XM72 CKS1 z1 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=12 as=10.8p ad=10.8p ps=78u pd=78u

* WIRE LOADS
C_w1 in VSS 3f       ; 15 um Metal2, pad-side coupling cap to the first gate
C_w2 a3 VSS 4f       ; 20 um Metal2 to the dummy and flop clock
C_w3 ck VSS 4f       ; 20 um Metal2 across the flop
C_w4 q VSS 3f        ; 15 um Metal2, q to its gate and delay line
C_w5 qb VSS 3f       ; 15 um Metal2, the same on qb
C_w6 CKR VSS 6f      ; 30 um Metal3 to the port
C_w7 CKS0 VSS 10f    ; 50 um Metal3 to the port
C_w8 CKS1 VSS 10f    ; 50 um Metal3 to the port
C_w9 in VSS 1f       ; 5 um Metal2 to the Schmitt trigger
C_w10 sr VSS 1f      ; 5 um Metal1
C_w11 r2 VSS 1f      ; 5 um Metal1
C_w12 ckd VSS 1f     ; 5 um Metal1, dummy output
.ends refbuf
