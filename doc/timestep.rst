Time step of the conversion testbench
=====================================

The conversion testbench reads every tap edge by linear interpolation between
time points, so the LSB it reports must not depend on the maximum time step. The
testbench runs at a maximum step of 10 ps. Halving the step must move the LSB
and both polarity deltas by less than 0.2 ps.

Result
------

At the typical corner (mos_tt, res_typ, 27 C, 1.2 V) the largest movement is
0.004 ps (delta_odd_ps), which is within the 0.2 ps bar. CPU s is the analysis
time that ngspice reports for the whole run.

============  =======  =============  ============  ========  =====
maximum step  lsb_ps   delta_even_ps  delta_odd_ps  tau_s_ns  CPU s
============  =======  =============  ============  ========  =====
10 ps         173.321  84.654         261.987       4.2327    890
5 ps          173.320  84.658         261.982       4.2327    1532
moved         0.000    0.004          0.004
============  =======  =============  ============  ========  =====

Source of the numbers
---------------------

The numbers above were written by this command, run from the project's root at commit 5fefea4::

    python3 benches/timestep.py --netlist build/timestep/vernier_core_extracted.spice --header build/timestep/header_extracted.spice --work build/timestep/extracted --out doc/timestep.rst --about 'signoff'"'"'s extracted netlist of vernier_core with parasitics rc, copied from the signoff run of doc/timing.rst'

The netlist was ``build/timestep/vernier_core_extracted.spice`` (signoff's
extracted netlist of vernier_core with parasitics rc, copied from the signoff
run of doc/timing.rst, SHA-256 prefix ``c180105b9bd39e36``). The model header
was ``build/timestep/header_extracted.spice``. Rerun the command whenever the
netlist changes.
