Time step of the conversion testbench
=====================================

The conversion testbench reads every tap edge by linear interpolation between
time points, so the LSB it reports must not depend on how ngspice chooses its
steps. The testbench sets its accuracy by tolerances (reltol 5e-07, no maximum
step). Tightening reltol tenfold, and halving any maximum step, must move the
LSB and both polarity deltas by less than 0.2 ps.

Result
------

At the typical corner (mos_tt, res_typ, 27 C, 1.2 V) the largest movement is
0.066 ps (delta_odd_ps), which is within the 0.2 ps bar. CPU s is the analysis
time that ngspice reports for the whole run, and core-min the same in minutes of
one core. Time points counts every step that ngspice tried, rejected ones
included.

======  ============  =======  =============  ============  ========  =====  ========  ===========  ========
reltol  maximum step  lsb_ps   delta_even_ps  delta_odd_ps  tau_s_ns  CPU s  core-min  time points  rejected
======  ============  =======  =============  ============  ========  =====  ========  ===========  ========
5e-07   none          173.358  84.643         262.072       4.2325    356    5.9       7785         2350
5e-08   none          173.333  84.659         262.006       4.2327    595    9.9       14423        3403
moved                 0.025    0.016          0.066
======  ============  =======  =============  ============  ========  =====  ========  ===========  ========

Source of the numbers
---------------------

The numbers above were written by this command, run from the project's root at commit f488eb6::

    python3 benches/timestep.py --netlist build/timestep/tolerance/vernier_core_extracted.spice --header build/timestep/tolerance/header_tt.spice --work build/timestep/final --out doc/timestep.rst --about 'signoff'"'"'s extracted netlist of vernier_core with parasitics rc, copied from build/signoff/vernier_tdc/netlists'

The netlist was ``build/timestep/tolerance/vernier_core_extracted.spice``
(signoff's extracted netlist of vernier_core with parasitics rc, copied from
build/signoff/vernier_tdc/netlists, SHA-256 prefix ``c180105b9bd39e36``). The
model header was ``build/timestep/tolerance/header_tt.spice``. Rerun the command
whenever the netlist changes.
