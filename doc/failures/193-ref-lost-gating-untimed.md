# 193: REF_LOST's path to the gated enables was not timed at all

**Seen.** After failure note 192 the flow's figures were met: setup slack 1.594 ns at the slow corner, and the SDC's
0.5 ns bound from REF_LOST to EN_SS, EN_FLL, PFD_EN, CNT_EN and LOCK showed no violation. `report_checks -from
[get_ports ref_lost] -to [get_ports en_ss]` on the routed layout found no path, and neither did the same report from
RST_N to PRE.

**Cause.** REF_LOST reaches those outputs only through the sticky hold flag, whose flops it sets asynchronously, and
OpenSTA leaves the arcs from a flop's asynchronous set or clear to its output untimed unless
`sta_preset_clear_arcs_enabled` is set. The bound matched no path, so it checked nothing. Turning the arcs on for
the whole flow does not serve either. It then times every flop's clear from a clocked start and into the D of
flops that the same reset holds, paths that don't occur. Such a run (the arcs on through flow/config.mk's
PLATFORM_TCL) left the clock tree step at -1.13 ns, and global routing's repair was still working on 204 failing
endpoints at -1.38 ns when the run was stopped.

**Fix.** The flow runs with OpenSTA's default. flow/report.tcl turns the arcs on after the slack of every other path
is read, times the paths from REF_LOST and RST_N to the outputs alone, and stops with an error unless REF_LOST
reaches each of the five gated outputs through a timed path. Their worst slack counts in the setup figure. RST_N has
no bound to RG_RDATA, because the register master reads nothing while it holds the IP in reset.

**Shown by.** On the layout of failure note 192's run, the new report gives -0.883 ns at the slow corner and
-0.050 ns at the fast one, both on REF_LOST to EN_FLL: 1.383 ns through the input buffer, the hold flop's set arc,
three gates and the output buffer at the slow corner, against 0.5 ns. The routed logic misses the bound, so
flow_setup fails until the RTL gates the five outputs with REF_LOST directly as well as with the hold flag, and the
SDC then excludes REF_LOST's path through the hold flops, which keep the outputs low only after it.

**Tried.** In a second copy, with `hold_any = hold | hold_s | ref_lost` in rtl/tally_logic.sv and the SDC's path
from REF_LOST through the flops' outputs to the five enables excluded, the flow met everything but this bound. Its
path came to 0.650 ns at the slow corner (-0.150 ns): 0.112 ns in the input buffer, 0.172 ns in a NOR3, 0.207 ns in
an AND2 and 0.147 ns in the output buffer. The gating then has to be one gate from REF_LOST to each output, the rest
of each enable registered, which would take out about 0.2 ns. That form is not tried here.
