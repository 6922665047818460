* tally_logic through d_cosim: warm start with bank override 5 and trim 2 from the register port
.param vdd=1.2
.include tally_logic.spice

* 100 MHz logic clock, rising edges at 5 ns + k 10 ns
Vclk clk_src 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
Rclk clk_src clk 50
Vrst rst_n 0 PWL(0 0 22n 0 22.05n {vdd})
Vpg pg 0 PWL(0 0 60n 0 60.05n {vdd})
Vflag flag 0 0
Vlo lo 0 0
Vhi hi 0 0
Vref ref_lost 0 0
Vcnt cnt_clk 0 0

* one write of CTRL = 0xAF (enable, warm, override, code 5, trim 2) over the edge at 45 ns,
* then the address moves to BANK for the read-back
Vwe we 0 PWL(0 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0)
Va1 a1 0 PWL(0 0 100n 0 100.05n {vdd})
Va0 a0 0 PWL(0 0 100n 0 100.05n {vdd})
Vd7 d7 0 {vdd}
Vd6 d6 0 0
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 {vdd}
Vd2 d2 0 {vdd}
Vd1 d1 0 {vdd}
Vd0 d0 0 {vdd}

Xlogic vdd 0 clk rst_n pg flag lo hi ref_lost cnt_clk a1 a0 d7 d6 d5 d4 d3 d2 d1 d0 we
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
meas tran t_lock when v(lock)=0.6 rise=1
let cycles_to_en_ss = (t_en_ss - 25n) / 10n + 1
print cycles_to_en_ss

* at t = 0, before the first clock: every output at its DC operating point
let op_max = 0
let op_max = op_max + v(en_ss)[0]
let op_max = op_max + v(en_fll)[0]
let op_max = op_max + v(byp)[0]
let op_max = op_max + v(pre)[0]
let op_max = op_max + v(en_h)[0]
let op_max = op_max + v(bank2)[0]
let op_max = op_max + v(bank1)[0]
let op_max = op_max + v(bank0)[0]
let op_max = op_max + v(trim1)[0]
let op_max = op_max + v(trim0)[0]
let op_max = op_max + v(ld_rst)[0]
let op_max = op_max + v(cnt_en)[0]
let op_max = op_max + v(pfd_en)[0]
let op_max = op_max + v(vim_en)[0]
let op_max = op_max + v(lock)[0]
let op_max = op_max + v(r7)[0]
let op_max = op_max + v(r6)[0]
let op_max = op_max + v(r5)[0]
let op_max = op_max + v(r4)[0]
let op_max = op_max + v(r3)[0]
let op_max = op_max + v(r2)[0]
let op_max = op_max + v(r1)[0]
let op_max = op_max + v(r0)[0]
echo "op_outputs_sum_v = $&op_max"

* state at 150 ns: LOCKED on bank 5, helper off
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

let high_ok = (en_ss_v gt hi_level) & (byp_v gt hi_level) & (lock_v gt hi_level) & (bank2_v gt hi_level)
let high_ok = high_ok & (bank0_v gt hi_level) & (trim1_v gt hi_level) & (r2_v gt hi_level) & (r0_v gt hi_level)
let low_ok = (en_h_v lt lo_level) & (en_fll_v lt lo_level) & (pre_v lt lo_level) & (pfd_en_v lt lo_level)
let low_ok = low_ok & (cnt_en_v lt lo_level) & (bank1_v lt lo_level) & (trim0_v lt lo_level) & (r1_v lt lo_level)
let order_ok = (en_ss_early lt lo_level) & (op_max lt lo_level)
let ok = high_ok & low_ok & order_ok
echo "cosim_ok = $&ok"
.endc
.end
