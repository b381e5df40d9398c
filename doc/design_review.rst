Design review findings
======================

This table follows the findings R1 to R16 of the Design review of the
architecture plan (R11 to R16 come from its second review of the plan). For
each finding it gives the failing case, the severity, the fix and the test or
run that covers it in this repository. Where the test does not exist yet, the
entry says "not yet built" and names the build step of the architecture plan
(section Build order) that will add it, and the pending list
(``signoff/pending``) holds the case. A figure that came from a run which the
repository cannot repeat (an edited netlist, or a script that was not kept)
is marked "not reproducible from the repository".

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 25 33

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Taps reset low and the lap count was formed from the level and the
       rising edges of STOP tap 7, so a 5 ns interval (code 71) read 95, and
       every cell-7 code read 8 high.
     - Blocks DNL, INL and full scale.
     - Count every tap-7 transition and sample the count at STOP tap 3 for
       cells 4 to 7 (the saturation and overflow bit were superseded by
       R15).
     - ``tests/test_counter.py`` drives ``verilog/vernier_counter.v``
       through Icarus from the race model's edge times, with 300 ps of
       arbiter delay, at all 256 mid-code intervals and 1 ps on both sides
       of every lap boundary; every case reads its code. A planted copy of
       the Verilog that takes the live count for every cell reads all 32
       cell-7 codes 8 high and is caught. A true transistor-level conversion
       at a cell-7 code is not yet built (build step 7).
   * - R2
     - With a 26.4 ns START lap, a 30 ns interval let START tap 0 toggle
       twice before STOP, so the code read 0 with no flag. A missing STOP
       also read 0.
     - Breaks the transfer function.
     - A latch set by the first START tap-7 transition before STOP launches
       blocks the hit and sets overflow. The counter saturates.
     - ``tests/test_counter.py``: 256.5 LSB, one START lap plus 1 ns,
       20 ns, 30 ns and no STOP read code 255 with overflow set, and STOP
       before START reads code 0 with overflow clear, in the race model and
       in the Verilog. The same cases as true conversions are not yet built
       (build step 7).
   * - R3
     - STOP taps also drove the arbiter references and tap 7 the lap port.
       One extra 2 fF gate per STOP tap cut delta by 32 ps at the typical
       corner.
     - Blocks LSB and DNL.
     - One identical tap buffer on every tap of both rings, with all
       readers on the buffer. The closing inverter of each ring has the
       size of a cell input, so tap 7 sees the same load.
     - ``tests/test_structure.py``: every ring node of the xschem netlist
       drives exactly the next stage and one tap buffer of the common size,
       and a case with an extra gate on one STOP tap is found. The
       conversion bench prints ``delta_tapN_ps`` for each tap and
       ``tap_spread_ps``: 3.54 to 7.50 ps over the nine points on the
       schematic (``signoff sim signoff/vernier_tdc.toml conversion
       --schematic -j 6 --out build/schematic_sim`` at commit 8841df1) and
       19.7 to 35.0 ps on the extracted core (the signoff run of the timing
       report, commit a91c2e4). ``tests/test_structure.py`` also finds an
       m=2 on one tap buffer device and an m=4 on a cell instance. The case
       with 2 fF added on one STOP tap against the tool's prediction is not
       yet built (``unbuilt:case:tap_load_2ff`` in the pending list).
   * - R4
     - Each ring's rise-fall asymmetry was bounded to 1 % of tau, which
       still allows a 66 ps alternation between laps and INL near 3.8 LSB.
     - Blocks INL.
     - Bound \|delta_even - delta_odd\| to 7 ps at every trim code, and
       apply the ring ratio and the trim equally to NMOS and PMOS.
     - ``tests/test_schematic.py``: the fast ring's starving NMOS and PMOS
       widths carry the same ratio within one 5 nm step. The conversion
       bench prints ``delta_even_ps``, ``delta_odd_ps`` and
       ``even_odd_ps`` at every corner and temperature, and the goal
       ``spec.even_odd`` of ``signoff/vernier_tdc.toml`` holds its worst
       value to 7 ps. On the schematic it was 0.62 to 4.53 ps (``signoff sim
       signoff/vernier_tdc.toml conversion --schematic -j 6 --out
       build/schematic_sim`` at commit 8841df1). On the extracted core, in
       the signoff run of the timing report (commit a91c2e4), it was 148.8
       to 210.7 ps, far over the bound: the extracted rings differ by much
       more than their drawn ratio. The goal is open in the pending list.
       Short runs on edited copies of the extracted netlist (two laps at
       tt, 27 C) traced it to the layout, not the sizes; those runs are not
       reproducible from the repository. The bias current flows along the slow
       ring's vdda rail and lowers its PMOS sources by about 5 mV, which
       adds about 5 % to the fast ring's PMOS current: with the vdda and
       vssa pieces joined, the odd-lap delta fell from 259 ps to 93 ps. A
       thin strap of about 88 ohm in series with the 290 ohm reference
       resistor lowers the bias current by about 21 %, which slows both
       rings. The fix is a star feed of the bias from the supply pins, rails
       of the two rings that mirror each other, and the reference resistor
       beside its transistor. At every trim code:
       not yet built, build step 4 (trim). The race model's linearity check
       (``avelo_vernier/race.py``) judges the bound on its own beside DNL and
       INL, and ``tests/test_race.py`` holds a case with 7.05 ps between
       the polarities that fails it and one with 6.95 ps that passes, and
       shows that 7 ps of alternation alone gives an end-point INL of only
       0.4 LSB.
   * - R5
     - The calibration window leaves 3.7 ps below and 5.6 ps above inside
       the LSB row, while one trim step is up to 4.8 ps and the proof allows
       15 %. A one-code error fails the row.
     - Blocks LSB.
     - Measure delta at two trim codes in one transient and let the tool's
       calibration model pick the code. Print the tool's pre-simulation code
       beside it.
     - Not yet built. Build step 4 (calibration model and trim table) and
       build step 7 (conversion bench at two trim codes).
   * - R6
     - With the fast ring's W doubled, the build stopped before sign-off,
       which counts as no catch. With tau_s and tau_f swapped the search ran
       off its end.
     - Fails the faults check.
     - Faults are patched after the search into the sizing file that both
       writers read. The calibration model returns the nearest code with a
       flag. The ten sizings are pinned, and ngspice's delta comes from tap
       times.
     - The schematic and layout writers read only the sizing file
       (``avelo_vernier/schematic.py``, ``layout/vernier_core.py``), which
       ``avelo-vernier size`` writes. The conversion bench and
       ``make check-model`` take delta from tap times, never from the tool.
       The ten sizings are pinned in ``tests/cases/model_sizing_*.toml``.
       Two of the four faults are built and run on every ``signoff run``:
       ``tests/faults/swap_tau.patch`` swaps tau_s and tau_f in the tool's
       delta equation. Under it ``make`` stops in sizing-check, because the
       sizing search refuses the negative delta and ``avelo-vernier size``
       exits 2, so the fault runs ``make check-model`` alone, which does not
       search. Its netlists and ngspice runs do not depend on the tool's
       equations (they come from its cache, keyed by the deck text, the
       kit's model files and the ngspice version), and it fails on delta.
       ``tests/faults/tap_short.patch``
       shorts tap_f3 and tap_f4 in the layout and LVS fails. The doubled W
       of the fast ring's starving NMOS needs the LSB row to pass first,
       which needs trim (build steps 4 and 7). The swapped worst-corner
       reporter is not yet built (build step 7).
   * - R7
     - 20 aF from a tap of one ring into a 50 fF starved node of the other
       moved the later edge by about 2.7 ps per stage, about 1.7 LSB of INL,
       and the edge method disagreed with true conversions.
     - Blocks INL.
     - A grounded shield between the rings, decoupled bias lines, a large
       starved-node capacitance, and true conversions that gate the
       linearity rows.
     - ``tests/test_layout.py``: the grounded shield lies between the two
       rings along their whole length, and a vssa-tied Metal4 cover lies over
       the starved-node wiring of every cell. The coupling itself is not
       measured by anything in the repository. An earlier reading of
       signoff's extracted netlist of this layout, by a script that was not
       kept, gave a worst coupling from the other ring into a starved node of
       11.2 aF against at least 185 fF on that node (6.0e-5 against the
       3e-4 rule), poly to poly between the load capacitors of cell i in
       both rings. That figure is not reproducible from the repository. The
       linearity bench with early-lap
       and late-lap code widths and three true conversions is not yet
       built: build steps 5 and 7.
   * - R8
     - The plan's 124 core-minutes left out several runs, about 155 in all,
       or 78 minutes on 2 cores.
     - Schedule.
     - Supply steps inside one transient, a short-form ripple bench, true
       conversions at short codes, and a measured budget.
     - The timing report (Timing of the sign-off run, in ``timing.rst``)
       times the set-up (``make all unit check-model``), the whole
       ``signoff run`` and each kind of bench run in core-minutes, and
       projects CI time on 2 cores. Its run at commit a91c2e4 with 9 jobs
       took 14.2 core-minutes of set-up and 151.7 of sign-off, 147.1 of them
       in the nine conversion runs on the extracted core (12 to 23
       core-minutes each, with KLU), so a 2-core machine would need about
       83 minutes, over the 60-minute budget, and the conversion bench
       drives it. The pip install was not timed. Its faults check took
       199 s, because ``make test`` runs ``make check-model`` before
       ``signoff run`` and the fault runs of ``make check-model`` read their
       ngspice runs from the cache. The budget is open in the pending list
       (``budget:ci_two_cores``). The levers not yet taken: fewer laps per
       conversion run, and fewer narrow fingers in the bias and the starving
       PMOS, which make up most of the 1060 extracted transistors.
   * - R9
     - With small starving devices the kit's mismatch models give sigma of
       delta of 25 ps, and a separate bias mirror for the slow ring adds
       44 ps. A 4-bit trim cannot absorb it.
     - Blocks lsb_sigma (stretch).
     - One shared bias node pair for both rings, trim by small legs in
       every slow cell, and starving devices of roughly 100 um2 (NMOS) and
       20 um2 (PMOS) per cell.
     - ``tests/test_structure.py``: every starving device of both rings
       takes its gate from the same vbn and vbp nodes, set by the bias
       generator's diodes, and a case with a separate bias for one ring is
       found. The tool computes sigma(delta) from the kit's mismatch
       coefficients (``avelo_vernier/vernier.py``); the table written by
       ``avelo-vernier size`` gives 18.46 ps at tt, 27 C for the present
       starving devices of about 3 um2, far below the plan's 100 um2 and
       20 um2, because larger devices coupled the rings through the shared
       bias nodes (35 to 85 ps of tap spread in runs of the first hand
       sizing, which are not reproducible from the repository). The tool's
       sigma(delta) has not been compared with a Monte Carlo run. The mismatch
       bench (all 40 samples calibrate into the window) is not yet built:
       build steps 4 and 9.
   * - R10
     - The cell alone gives S near +0.33 with an ideal current, -0.7 with a
       plain rppd reference and -0.5 with a VDD-proportional current, so the
       suggested reference gave about 2.8 LSB of ripple error.
     - Blocks ripple (stretch).
     - A constant-gm reference with a VDD-proportional part sized by the
       tool for S near zero, S modelled with the starving devices' output
       conductance, and S in the ten-sizing comparison within 0.1.
     - ``avelo_vernier/bias.py`` solves the constant-gm reference from the
       device tables and the rppd formula, and S comes from the whole model
       at VDD (1 +/- 5 %), with the starving devices' output conductance.
       ``make check-model`` compares S with ngspice runs at 1.14 V and
       1.26 V at all ten sizings, within 0.1. The VDD-proportional part is
       a hook that is zero in the present reference. The supply bench's
       measured S is not yet built: build step 5.
   * - R11
     - The starving devices were sized for sigma(delta) of 4.7 ps on the
       mean over 8 stages, so one code width has a sigma near 13 ps and the
       0.5 LSB DNL limit is only 2.6 sigma. With 16 independent widths about
       one chip in eight misses it, and neither the linearity bench (no
       mismatch) nor a mismatch bench that reports only the mean LSB shows
       it.
     - Blocks DNL over mismatch.
     - Budget sigma(delta_i) of each code width, per polarity, near 10 ps,
       and report the DNL and INL of one lap of each polarity in every
       mismatch sample.
     - Not yet built, and still open for the present cell: the tool gives
       sigma of the mean delta only (18.46 ps at tt, 27 C in the committed
       table of ``avelo-vernier size``), and the mismatch bench does not
       exist. Build steps 4 and 9. The pending list holds the case under
       ``unbuilt:bench:mismatch``.
   * - R12
     - With cal high the core must launch its rings from internal edges
       8.0 ns apart, but its ports had no clock, so nothing on chip could
       make the interval. The benches drive the rings directly, so every row
       would still pass.
     - Blocks calibration on chip.
     - A ``clk_ref`` input on the core and its views. While cal is high,
       the first two rising edges of ``clk_ref`` after cal rises launch
       START and STOP through launch multiplexers of the same layout and
       load.
     - Not yet built: the core has no cal, trim or ``clk_ref`` port yet.
       Build steps 4 and 8. The pending list holds the case under
       ``unbuilt:cell:calibration``.
   * - R13
     - The shared bias lines carry about 20 pF, and the supply bench gave
       each supply only two laps, so a reference that loses 10 % of its
       current at ss, -20 C and 1.14 V would read under 1 % of LSB change
       instead of about 9 %.
     - Hides a supply miss.
     - After each supply step the rings are held in reset until the bias
       has settled, and doubling that wait must move delta by less than
       0.2 ps.
     - Not yet built: the supply bench does not exist. Build step 5. The
       pending list holds the case under the lsb_supply row.
   * - R14
     - The VDD-proportional part of the reference reaches the cells through
       bias lines with tens of pF. If the lines cannot follow the supply at
       20 MHz, the starving current stays constant under ripple, S returns
       to about +0.33 and the ripple error is about 1.9 LSB, while the tool
       reports S near zero.
     - Blocks ripple (stretch).
     - Split the decoupling of each bias line between vdda and vssa in the
       ratio of its DC dependence on VDD, and let the tool report S at DC
       and at 20 MHz.
     - ``python3 benches/supply_ac.py`` at commit 904af8d, on the
       schematic netlist from ``make netlist`` at tt, 27 C, found that the
       case does not hold for the present bias. The constant-gm loop drives its decoupling fast
       enough: at 20 MHz the gain from vdda to vbn is 0.0541 against 0.0583
       at 1 kHz (-7 %, 12 degrees of lag), and to the PMOS gate drive
       (vdda - vbp) 0.0755 against 0.0809 (-7 %, 11 degrees). The 1 kHz
       gains agree with DC slopes from two operating points (1.14 V and
       1.26 V) within 0.2 %. ``tests/test_supply_ac.py`` runs the bench and
       its checks. S at 20 MHz from the tool, the other corners and the
       extracted core are not yet built (build steps 5 and 9), and R22
       still keeps the ripple row open, so the pending list keeps the case
       under ``unbuilt:bench:ripple``.
   * - R15
     - A valid code 255 (dt = 255.5 delta) is read at cell 7 of lap 31,
       whose own tap-7 transition is the 32nd. A 5-bit counter that
       saturates at 31 then sets its sticky overflow bit, and the tap-3
       sample rescues the lap but not the flag.
     - Breaks the transfer function.
     - A 6-bit saturating count. The lap and overflow both come from the
       same selected copy: the tap-3 sample for cells 4 to 7 and the live
       count for cells 0 to 3.
     - ``verilog/vernier_counter.v`` counts into 6 bits and takes the lap
       and the overflow bit from the same selected copy.
       ``tests/test_counter.py`` with 300 ps of arbiter delay: 255.5 LSB
       reads code 255 with overflow clear and 256.5 LSB code 255 with
       overflow set. A planted copy that takes overflow from the live
       count's bit 5 reads overflow at 255.5 LSB and is caught.
   * - R16
     - With a 26.4 ns START lap the overflow latch sees start_lap about
       200 ps late. A STOP at 26.53 ns launches before that, so the latch
       stays clear while START tap 0 has already toggled twice, and the code
       reads 0 with overflow clear.
     - Breaks the transfer function.
     - Delay the STOP signal that disarms the latch by the start_lap path
       delay plus about 0.5 ns.
     - ``verilog/vernier_counter.v`` delays the disarming STOP by
       ``STOP_DELAY`` (700 ps). ``tests/test_counter.py``, with a 26.4 ns
       START lap and 200 ps on the start_lap path, puts the latch threshold
       at 25.9 ns and reads code 255 with overflow set at the threshold
       plus and minus 0.3 ns, at one START lap plus and minus delta and
       plus and minus 0.3 ns, and at 26.53 ns. A planted copy without the
       delay reads code 0 with overflow clear at one START lap plus delta
       and at 26.53 ns, and is caught.
