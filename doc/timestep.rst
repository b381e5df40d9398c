Time step of the conversion testbench
=====================================

The conversion testbench reads every tap edge by linear interpolation between
time points, so the LSB it reports must not depend on the maximum time step. The
testbench runs at a maximum step of 10 ps. Halving the step must move the LSB
and both polarity deltas by less than 0.2 ps.

Result
------

At the typical corner (mos_tt, res_typ, 27 C, 1.2 V) the largest movement is
0.014 ps (delta_odd_ps), which is within the 0.2 ps bar. CPU s is the analysis
time that ngspice reports for the whole run.

============  ======  =============  ============  ========  =====
maximum step  lsb_ps  delta_even_ps  delta_odd_ps  tau_s_ns  CPU s
============  ======  =============  ============  ========  =====
10 ps         70.737  69.283         72.191        3.3165    118
5 ps          70.733  69.289         72.177        3.3165    219
moved         0.003   0.007          0.014
============  ======  =============  ============  ========  =====

Source of the numbers
---------------------

The numbers above were written by this command, run from the project's root::

    python3 benches/timestep.py --netlist build/timestep/vernier_core_schematic.spice --about 'a schematic-level stand-in written from sizing/vernier_core.toml until the xschem netlist exists'

The netlist was ``build/timestep/vernier_core_schematic.spice`` (a
schematic-level stand-in written from sizing/vernier_core.toml until the xschem
netlist exists, SHA-256 prefix ``71fdd3b36bc13976``). The model header held the
kit's typical corner (mos_tt, res_typ) and .temp 27. Rerun the command whenever
the netlist changes, for example on the extracted netlist.
