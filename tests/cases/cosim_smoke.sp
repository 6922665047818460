* tally_logic through d_cosim: warm start with bank override 5 and trim 2 from the register port
.param vdd=1.2
.include tally_logic.spice

* 100 MHz logic clock, rising edges at 5 ns + k 10 ns
Vclk clk_src 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk clk_src clk 50
* RST_N starts high and falls at 1 ns, so the reset acts before the first clock edge
Vrst rst_n 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 22n 0 22.05n {vdd})
Vpg pg 0 PWL(0 0 60n 0 60.05n {vdd})
Vflag flag 0 0
Vcmp cmp 0 0
Vlo lo 0 0
Vhi hi 0 0
Vref ref_lost 0 0
Vcnt cnt_clk 0 0
Vq0 divq0 0 0
Vq1 divq1 0 0

* one write of CTRL = 0x6F (enable, warm, override, code 5, trim field 01 for trim 2) over the edge at 45 ns,
* then the address moves to BANK for the read-back
Vwe we 0 PWL(0 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0)
Va1 a1 0 PWL(0 0 100n 0 100.05n {vdd})
Va0 a0 0 PWL(0 0 100n 0 100.05n {vdd})
Vd7 d7 0 0
Vd6 d6 0 {vdd}
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 {vdd}
Vd0 d0 0 {vdd}

Xlogic vdd 0 clk rst_n pg flag cmp lo hi ref_lost cnt_clk divq0 divq1 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 we
+ en_ss en_fll byp pre en_h bank2 bank1 bank0 trim1 trim0 ld_rst cnt_en pfd_en vim_en lock
+ r7 r6 r5 r4 r3 r2 r1 r0 tally_logic
Vdd vdd 0 {vdd}

.options method=trap
.tran 20p 200n

.control
run
let hi_level = 0.9 * 1.2
let lo_level = 0.1 * 1.2
meas tran t_en_ss when v(en_ss)=0.6 rise=1
let cycles_to_en_ss = (t_en_ss - 25n) / 10n + 1
print cycles_to_en_ss

* at 3 ns, RST_N low and before the first clock: the reset values, BANK = 100, TRIM = 01, PRE and LD_RST high
meas tran bank2_reset find v(bank2) at=3n
meas tran ld_rst_reset find v(ld_rst) at=3n
meas tran trim0_reset find v(trim0) at=3n
let reset_low_sum = 0
meas tran en_ss_reset find v(en_ss) at=3n
let reset_low_sum = reset_low_sum + en_ss_reset
meas tran en_fll_reset find v(en_fll) at=3n
let reset_low_sum = reset_low_sum + en_fll_reset
meas tran byp_reset find v(byp) at=3n
let reset_low_sum = reset_low_sum + byp_reset
meas tran pre_reset find v(pre) at=3n
meas tran en_h_reset find v(en_h) at=3n
let reset_low_sum = reset_low_sum + en_h_reset
meas tran bank1_reset find v(bank1) at=3n
let reset_low_sum = reset_low_sum + bank1_reset
meas tran bank0_reset find v(bank0) at=3n
let reset_low_sum = reset_low_sum + bank0_reset
meas tran trim1_reset find v(trim1) at=3n
let reset_low_sum = reset_low_sum + trim1_reset
meas tran cnt_en_reset find v(cnt_en) at=3n
let reset_low_sum = reset_low_sum + cnt_en_reset
meas tran pfd_en_reset find v(pfd_en) at=3n
let reset_low_sum = reset_low_sum + pfd_en_reset
meas tran vim_en_reset find v(vim_en) at=3n
let reset_low_sum = reset_low_sum + vim_en_reset
meas tran lock_reset find v(lock) at=3n
let reset_low_sum = reset_low_sum + lock_reset
meas tran r7_reset find v(r7) at=3n
let reset_low_sum = reset_low_sum + r7_reset
meas tran r6_reset find v(r6) at=3n
let reset_low_sum = reset_low_sum + r6_reset
meas tran r5_reset find v(r5) at=3n
let reset_low_sum = reset_low_sum + r5_reset
meas tran r4_reset find v(r4) at=3n
let reset_low_sum = reset_low_sum + r4_reset
meas tran r3_reset find v(r3) at=3n
let reset_low_sum = reset_low_sum + r3_reset
meas tran r2_reset find v(r2) at=3n
let reset_low_sum = reset_low_sum + r2_reset
meas tran r1_reset find v(r1) at=3n
let reset_low_sum = reset_low_sum + r1_reset
meas tran r0_reset find v(r0) at=3n
let reset_low_sum = reset_low_sum + r0_reset
echo "reset_low_sum_v = $&reset_low_sum"

* state at 150 ns: the warm-start state on bank 5, helper off, LOCK low until CHECK has passed
meas tran en_ss_v find v(en_ss) at=150n
meas tran byp_v find v(byp) at=150n
meas tran en_h_v find v(en_h) at=150n
meas tran en_fll_v find v(en_fll) at=150n
meas tran pre_v find v(pre) at=150n
meas tran pfd_en_v find v(pfd_en) at=150n
meas tran cnt_en_v find v(cnt_en) at=150n
meas tran lock_v find v(lock) at=150n
meas tran bank2_v find v(bank2) at=150n
meas tran bank1_v find v(bank1) at=150n
meas tran bank0_v find v(bank0) at=150n
meas tran trim1_v find v(trim1) at=150n
meas tran trim0_v find v(trim0) at=150n
meas tran r2_v find v(r2) at=150n
meas tran r1_v find v(r1) at=150n
meas tran r0_v find v(r0) at=150n
meas tran en_ss_early find v(en_ss) at=60n

let high_ok = (en_ss_v gt hi_level) & (byp_v gt hi_level) & (bank2_v gt hi_level)
let high_ok = high_ok & (bank0_v gt hi_level) & (trim1_v gt hi_level) & (r2_v gt hi_level) & (r0_v gt hi_level)
let low_ok = (en_h_v lt lo_level) & (en_fll_v lt lo_level) & (pre_v lt lo_level) & (pfd_en_v lt lo_level)
let low_ok = low_ok & (cnt_en_v lt lo_level) & (bank1_v lt lo_level) & (trim0_v lt lo_level) & (r1_v lt lo_level)
let low_ok = low_ok & (lock_v lt lo_level)
let reset_ok = (bank2_reset gt hi_level) & (ld_rst_reset gt hi_level) & (trim0_reset gt hi_level) & (pre_reset gt hi_level)
let reset_ok = reset_ok & (reset_low_sum lt lo_level)
let order_ok = (en_ss_early lt lo_level) & reset_ok
let ok = high_ok & low_ok & order_ok
echo "cosim_ok = $&ok"
.endc
.end
