Time step of the conversion testbench
=====================================

The conversion testbench reads every tap edge by linear interpolation between
time points, so the LSB it reports must not depend on the maximum time step. The
testbench runs at a maximum step of 10 ps. Halving the step must move the LSB
and both polarity deltas by less than 0.2 ps.

Result
------

At the typical corner (mos_tt, res_typ, 27 C, 1.2 V) the largest movement is
0.011 ps (delta_odd_ps), which is within the 0.2 ps bar. CPU s is the analysis
time that ngspice reports for the whole run.

============  =======  =============  ============  ========  =====
maximum step  lsb_ps   delta_even_ps  delta_odd_ps  tau_s_ns  CPU s
============  =======  =============  ============  ========  =====
10 ps         173.353  84.659         262.046       4.2328    1046
5 ps          173.349  84.663         262.036       4.2328    2197
moved         0.003    0.004          0.011
============  =======  =============  ============  ========  =====

Source of the numbers
---------------------

The numbers above were written by this command, run from the project's root::

    python3 benches/timestep.py --netlist build/timestep/vernier_core_extracted.spice --header build/timestep/header_extracted.spice --work build/timestep/extracted --out doc/timestep.rst --about 'signoff'"'"'s extracted netlist of vernier_core with parasitics rc, from signoff run --only pex'

The netlist was ``build/timestep/vernier_core_extracted.spice`` (signoff's
extracted netlist of vernier_core with parasitics rc, from signoff run --only
pex, SHA-256 prefix ``c60c0d4a47556026``). The model header was
``build/timestep/header_extracted.spice``. Rerun the command whenever the
netlist changes.
