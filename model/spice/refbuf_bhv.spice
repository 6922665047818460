.subckt refbuf_bhv VDD VSS REF CKR CKS0 CKS1
.model ref_in adc_bridge(in_low=-0.05 in_high=0.05 rise_delay=1p fall_delay=1p)
.model ref_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model tff d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model gap d_buffer(rise_delay=30p fall_delay=30p)
.model and2 d_and(rise_delay=5p fall_delay=5p)
Ccouple REF refac 2p
Rbias refac VSS 10k
Aref [refac] [refd] ref_in
Aone one_d pull_one
.model pull_one d_pullup
Aff one_d refd nset nreset q qb tff
Azero zero_d pull_zero
.model pull_zero d_pulldown
Aset zero_d nset buf0
Areset zero_d nreset buf0
.model buf0 d_buffer(rise_delay=1p fall_delay=1p)
Aqd q qd gap
Aqbd qb qbd gap
A0 [q qd] c0 and2
A1 [qb qbd] c1 and2
Aout [refd c0 c1] [CKR CKS0 CKS1] ref_out
Iq VDD VSS 0.6m
.ends refbuf_bhv
