Design review findings
======================

This table follows the findings R1 to R16, R19, R21, R23 and R24 of the
Design review of the architecture plan (R11 to R16 come from its second review
of the plan, R19 and R21 from the review of the revised plan, R23 from the
Monte Carlo run of the first build and R24 from the project's delay cell
study). R17, R18, R20 and R22 are not in the
table yet. For each finding it gives the failing case, the severity, the fix
and the test or run that covers it in this repository. Where the test does not
exist yet, the entry says "not yet built" and names the build step of the
architecture plan (section Build order) that will add it, and the pending list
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
       19.7 to 34.8 ps on the extracted core (the signoff run of the timing
       report, commit 96988fd). ``tests/test_structure.py`` also finds an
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
       the signoff run of the timing report (commit 96988fd), it was 148.9
       to 210.9 ps, far over the bound: the extracted rings differ by much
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
       projects CI time on 2 cores. Its run at commit 96988fd with 9 jobs
       took 30.7 core-minutes of set-up and 121.3 of sign-off: 33.2 in the
       nine conversion runs on the extracted core (reltol 5e-7 and no
       maximum step, 3.7 core-minutes each on average) and 82.2 in the 40
       mismatch samples, so a 2-core machine would need about 76 minutes,
       over the 60-minute budget. The run at commit e32b2d2 had taken 248.0
       core-minutes of sign-off and gave the same worst figures; the cause
       of the difference was not looked into. The pip install was not timed. The budget is open in the pending list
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
       20 um2 (PMOS) per cell (superseded by R19 and R23).
     - ``tests/test_structure.py``: every starving device of both rings
       takes its gate from the same vbn and vbp nodes, set by the bias
       generator's diodes, and a case with a separate bias for one ring is
       found. The tool's whole-cell model (``avelo_vernier/mismatch.py``)
       gives the bias devices 1.67 ps of the LSB's spread and the cells
       27.74 ps, and ``make check-mismatch`` (40 samples of the schematic,
       commit f16633f) measured 25.35 ps for the LSB against the tool's
       27.79 ps. In those samples each ring's stages shift together by
       about 110 ps from the bias generator's own mismatch, and the shift
       cancels in the code widths because both rings share the bias.
       The mismatch bench runs on the extracted core (see R21). The test of
       this finding, all 40 samples calibrated into the window, waits for
       the trim and the calibration model (build step 4).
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
     - The tool gives sigma of each code width per polarity and the share
       of drawn chips beyond 0.5 LSB DNL or 1 LSB INL
       (``sizing/vernier_core.mismatch.md``, written by ``make size``), and
       ``make check-mismatch`` holds its width and LSB figures, and the
       ratio of the even-lap to the odd-lap width sigma, within 25 % of 40
       fixed-seed samples: 119.4 against 126.7 ps on even laps, 102.5
       against 106.2 ps on odd laps, a ratio of 1.165 against 1.193
       (commit 6dc8b89).
       ``tests/test_mismatch.py`` puts the share just inside (7.2 ps per
       edge, 0.91 %) and just past (7.35 ps, 1.18 %) the 1 % budget. The
       mismatch bench (``benches/mismatch.py``) prints the DNL and INL of
       one lap of each polarity for every sample. Still open for the present
       cell, about ten times over its budget; see R23.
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
   * - R19
     - With the first build's bias (NMOS gm/I 12.3 /V) 100 um2 of starving
       NMOS gives 16 ps per code width, so about one chip in five misses
       DNL, and the device would be 58 by 1.7 um with six to nine times the
       gate-drain overlap and the bias kick.
     - Blocks DNL over mismatch.
     - Size each polarity from the tool's per-edge sigma, bias the starving
       devices at a lower gm/I, and budget the kick and the charge shared at
       switch-on at the chosen width.
     - The tool gives each device's share of each edge of each ring
       (``sizing/vernier_core.mismatch.md``). ``make check-mismatch`` prints
       the samples' cell-to-cell stage sigma beside the tool's per-edge
       sigma: 88.5 against 85.9 ps (slow ring, NMOS-timed), 73.5 against
       72.9 ps, 86.4 against 83.0 ps and 75.9 against 71.1 ps. The tool
       computes the kick of one transition on each bias line
       (``avelo_vernier/kick.py``): 0.47 mV on vbn and 0.75 mV on vbp for
       the present cell, against 0.05 mV, which would take 37.5 and 57.4 pF
       of line capacitance; ``tests/test_mismatch.py`` compares the line
       capacitance and the step's charge with a hand calculation. The edge
       model refuses a switch-on step larger than 25 % of the swing to the
       restoring threshold. A study of larger cells in this topology (below,
       R23) found the charge shared at switch-on and the kick both growing
       with the starving area, so the sizing is not yet changed.
   * - R21
     - With one lap per trim code, code A is read on one polarity and code
       B on the other, and 5 ps of even-odd difference per sample tilts the
       two-point line by 2.5 ps sigma, 3.6 % of the LSB.
     - Hides an lsb_sigma miss.
     - Two laps, one of each polarity, at each trim code.
     - The mismatch bench (``benches/mismatch.py``) runs two laps, one of
       each polarity, and prints ``delta_even_ps`` and ``delta_odd_ps`` with
       the width of every tap of each polarity, for every sample; its tests
       are in ``tests/test_benches.py``. At two trim codes: not yet built
       (build step 4).
   * - R23
     - A fixed-seed Monte Carlo run of the first build's rings gave sigma of
       a code width of 120 ps (NMOS-timed) and 90 ps (PMOS-timed) against
       about 9.4 ps, every sample non-monotonic, and the LSB spread by 32 %.
       The devices other than the starving ones gave 73 and 90 ps alone.
     - Blocks DNL, INL and lsb_sigma over mismatch.
     - The tool's mismatch model covers every device that sets an edge
       time, per edge and per polarity, and sizes the cell against the
       per-width budget, the current row and the area row.
     - ``avelo_vernier/mismatch.py`` moves each device of a cell by its own
       threshold and current-factor offset and reruns the edge model on the
       output of an unmoved cell; the tap buffer's threshold enters against
       the cell's output edge. For the committed sizing the restoring
       inverter gives 33.6 and 26.6 ps of the NMOS-timed edge and 60.9 and
       14.7 ps of the PMOS-timed one, the starving devices 71.3 and 36.6 ps.
       ``make check-mismatch`` passes (see R11), and
       ``tests/faults/mismatch_sigma.patch`` (every sigma twice too large)
       is caught by it as a fault of ``signoff/vernier_tdc.toml``. The cell
       that meets the budget is not built. A study of the present topology
       with the tool and 40 Monte Carlo samples per candidate (study
       scripts not kept in the repository; the three candidate sizings are
       ``tests/cases/mismatch_study_cand1.toml`` to ``cand3``) reached 10.3
       and 8.9 ps per width in the tool at about 18900 um2 of core, but the
       samples gave 13.5 ps, 27 to 39 of 40 samples missed DNL or INL, and
       each transition kicked the bias lines by 6 to 8 mV. The starving
       device's drain lifts to about 0.6 V at switch-on, which takes about
       half the swing to the restoring threshold and moves the bias lines
       by a charge that grows with the device's area, so no decoupling
       holds it. The model puts that step at the start of the edge and ran
       35 to 55 % fast there; it now refuses such a cell. Two more cells were
       tried in SPICE (``doc/delay_cell_study.rst``, netlists in
       ``study/delay_cell/``). A steered cell, whose starving currents never
       stop, gave 17.52 and 13.01 ps per width over 40 samples at 0.943 mA,
       with 9 of 40 samples beyond the limits (reproducible with
       ``check_mismatch --netlist``); its sensing inverter alone is over the
       budget at that current. Its second build, with a make-before-break
       handover, held the bias steps within 0.05 mV but gave 21.73 and
       15.65 ps. A cell with its starving devices at the
       starved node and ring-local bias lines gave 12.19 and 11.13 ps but
       needs about 50000 um2 of line decoupling (not reproducible from the
       repository). The budget stays open as
       ``unbuilt:cell:mismatch_budget``.
   * - R24
     - Every cell tried carried its own starving devices. Switched devices
       kick the shared lines by about V_ov / 48 at every transition (6 to
       8 mV), ring-local lines need about 50000 um2 of decoupling, and 32
       steered currents at 0.94 mA leave the sensing inverter alone at about
       10 ps a width.
     - Blocks DNL and INL over mismatch, and the current row.
     - One cascoded starving current per ring, steered into the one cell
       whose edge is in flight. The study takes the form in which every
       edge is timed by the ring's NMOS current, with a precharge after the
       edge, so the polarity bound rests on the logic alone.
     - ``study/delay_cell/shared_current.py`` writes and runs the cell
       (``doc/delay_cell_study.rst``, section One shared current per ring).
       Its first build sensed sn with a long-channel inverter whose channel
       charge set the trip and took dn to -0.56 V; the second build senses
       sn with a PMOS and a reset, loads sn with an NMOS capacitor, and
       gives each ring an rppd filter on vbn and vcn, without which the
       rings disturbed each other through the shared lines (9.9 ps of drift
       within a lap at ss, 85 C). The tool models the second build
       (``avelo_vernier/shared.py``) and sizes its load capacitor and ring
       ratio (``sizing/shared_core.toml``). 40 samples with ``--record``
       gave 8.94 and 9.05 ps per width from cell to cell, 6.10 ps of LSB
       spread and no sample beyond 0.5 LSB of DNL or 1 LSB of INL, at
       0.645 mA; the tool gives 7.62 and 7.51 ps and 5.34 ps. The tool lies
       within 2 % of ngspice on tau_s and 3 % on the LSB at all nine points,
       and ``tests/test_shared.py`` holds it to the recorded runs at tt,
       27 C (tau within 10 %, LSB 15 %, current 10 %, sigmas 25 %, a ring's
       own handover step 40 %) and catches ``tests/faults/shared_sigma.patch``
       (every sigma twice too large). Each handover steps the ring's own
       lines by 0.61 mV (vbnr) and 0.50 mV (vcnr) against 0.05 mV, the same
       at every handover of that ring; the widths of every lap lie within
       1 ps at the nine points. Its schematic is written from the sizing
       file (``xschem/shared_core/``). Not yet built: the core's layout
       with this cell and its sign-off in place of the present one
       (build step 6).
