# Two builds in one folder

**Seen.** `python3 bench/cosim.py smoke` failed in the Verilator step with "opening dependency file
verilated.d: No such file or directory" while another build of the same library was running: both used
`build/cosim/obj`, and each removed the folder before compiling into it.

**Cause.** `build()` had no lock, and it deleted the old library before the new one existed, so an ngspice
starting meanwhile would have found no library.

**Fix.** `build()` holds an exclusive lock on `build/cosim/build.lock` for the whole build, checks the sources'
digest again under it, and links to `tally_logic_cosim.so.new` before renaming it over the old library.

**Shown by.** Two `python3 bench/cosim.py build` started together: one builds, the other waits and returns the
same library; `python3 bench/cosim.py smoke` then prints `cosim_ok = 1`.
