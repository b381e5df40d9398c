Delay cell study
================

The converter needs a delay cell whose code widths keep their size over
mismatch. A code width is the difference between the delays of cell i of the
slow ring and cell i of the fast ring on one edge polarity, and the budget of
about 1 chip in 100 beyond 0.5 LSB of DNL or 1 LSB of INL allows a sigma of
about 9.4 ps per width (Architecture plan, section Delay cell and rings). Each
cell's edge may therefore spread by about 6.6 ps, or 0.2 % of a 3.3 ns stage.
This page gives the bounds that set the cell's size and records the cells
that were tried against them.

Bounds
------

Three parts of a cell set its edge time to first order.

The sensing inverter switches when the ramp on the starved node crosses its
threshold. An offset of its threshold moves the edge by the offset over the
ramp's slope, so

.. math::

   \sigma_t = \sigma_{VM} \, \tau / \Delta V ,

where :math:`\Delta V` is the ramp from its start to the threshold. With the
kit's Pelgrom coefficients (5.37 mV um for sg13_lv_nmos and 3.20 mV um for
sg13_lv_pmos, from the project's device tables) and the NMOS and PMOS areas
split in the ratio of those coefficients, the inverter's threshold spreads by
about :math:`4.28\ \mathrm{mV\,um} / \sqrt{A_n + A_p}`. The sensing gates
also load the starved node, so a sensing area :math:`A` needs at least the
current :math:`I = C_{ox} A \, \Delta V / \tau`, with :math:`C_{ox}` near
8.5 fF/um2. Together,

.. math::

   I \ge C_{ox} \, (4.28\ \mathrm{mV\,um})^2 \, \tau / (\Delta V \, \sigma_t^2) .

For a cell whose current flows only while it switches, the bound does not
depend on how the cell is split into stages. Several faster stages add their
errors in quadrature, but each carries a shorter ramp and a smaller sensing
area for the same current, and the two effects cancel. Where every stage's
current flows all the time, as in the steered cell below, the same current
buys each of N stages only 1/N^2 of one stage's sensing area, and the split
makes the cell worse by the square root of N.

.. list-table:: Sensing bound at a 3.3 ns stage
   :header-rows: 1

   * - Ramp to threshold
     - Edge sigma from sensing
     - Sensing area
     - Stage current
     - 32 such currents
   * - 0.6 V
     - 4 ps
     - 34.7 um2
     - 53.6 uA
     - 1.72 mA
   * - 0.6 V
     - 5 ps
     - 22.2 um2
     - 34.3 uA
     - 1.10 mA
   * - 0.6 V
     - 6 ps
     - 15.4 um2
     - 23.8 uA
     - 0.76 mA
   * - 0.3 V
     - 5 ps
     - 88.8 um2
     - 68.6 uA
     - 2.20 mA

The starving current spreads by :math:`(g_m/I) A_{VT} / \sqrt{WL}`. At
0.1 % this needs 462 um2 of NMOS and 163 um2 of PMOS at a gm/I of 4 /V, and
722 and 255 um2 at 5 /V. In strong inversion, at a fixed current, the spread
falls only with L, so the current sets the length of the device.

The third part is the bias kick. In a cell that turns its starving current on
and off, the starving device passes from triode at zero drain voltage to
saturation and back at every edge, and its gate takes or gives about a third
of :math:`W L C_{ox} V_{ov}`. On a line that carries 16 such gates this moves
the line by about :math:`V_{ov} / 48`, some 6 mV at 0.3 V of overdrive,
whatever the device's size. Holding it to 0.05 mV would take about 120 times
the starving gates' capacitance in decoupling. A cell whose starving devices
stay in saturation at a fixed drain voltage (current steering) has no such
kick, but its 32 starving currents flow all the time, so the sensing bound
above becomes a bound on the converter's current.

Cells tried
-----------

Four cells have been tried against these bounds, two of them in two builds,
all at tt, 27 C on the schematic, with the kit's mismatch models drawn by
``.option seed`` (seeds 1 to 40). The first three carry their own starving
devices in every cell and none of them meets the budget. The fourth shares one
starving current per ring (Design review of the architecture plan, finding
R24) and is the first whose 40 samples all stay within the limits.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Cell
     - sigma(delta_i), even laps
     - sigma(delta_i), odd laps
     - Samples beyond 0.5 LSB DNL or 1 LSB INL
     - Supply current, converting
     - What stops it
   * - Present topology, larger devices
     - 13.5 ps
     - not split from the even laps
     - 27 to 39 of 40
     - not recorded
     - switch-on step of half the swing, bias kick of 6 to 8 mV
   * - Steered cell
     - 17.52 ps
     - 13.01 ps
     - 9 of 40
     - 0.943 mA
     - the sensing bound within the current row
   * - Steered cell, make-before-break handover
     - 21.73 ps
     - 15.65 ps
     - 26 of 40
     - 0.957 mA
     - short switches add their mismatch at every handover
   * - Starving devices at the starved node, ring-local bias lines
     - 12.19 ps
     - 11.13 ps
     - 3 of 40
     - 1.004 mA
     - about 50000 um2 of line decoupling, 17.4 ps spread of delta over taps
   * - One shared current per ring, every edge timed by it, sensing inverter
     - 11.22 ps (8.13 ps from cell to cell)
     - 10.51 ps (8.16 ps from cell to cell)
     - 0 of 40
     - 0.771 mA
     - a trip set by the sensing NMOS's channel charge; bias kick of 1.7 mV
       per handover
   * - The same with a sensing PMOS, a load capacitor and ring filters
     - 10.17 ps (8.94 ps from cell to cell)
     - 10.53 ps (9.05 ps from cell to cell)
     - 0 of 40
     - 0.645 mA
     - not yet drawn; a ring's own lines step by 0.5 mV per handover

Present topology with larger devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first attempt kept the present cell and enlarged the starving devices,
the restoring inverter and the input devices (the three candidates are
``tests/cases/mismatch_study_cand1.toml`` to ``cand3``). The tool gave 10.3
and 8.9 ps per code width at about 18900 um2 of core, but 40 samples gave
13.5 ps, and 27 to 39 of 40 samples missed DNL or INL. The starving device's
drain lifts to about 0.6 V at switch-on, which takes about half the swing to
the restoring threshold, and every transition kicked the bias lines by 6 to
8 mV. The study scripts of this attempt were not kept, so its figures are not
reproducible from the repository.

Steered cell
~~~~~~~~~~~~

Each starving device stays in saturation and its current is steered either
into the starved node sn or into a dump (``study/delay_cell/steered.spice``).
A NAND of the input and the gate signal gives x and its complement. The
NMOS current enters sn through two series switches, driven by x and by the
tap buffer's first stage (the complement of the cell output), and goes to
the dump through two parallel switches otherwise, so it flows into sn only
from the input edge until the cell has switched. Small unstarved finishers
then take sn to the rail. The PMOS side is the mirror image. The sensing
inverter on sn is the node's main load.

.. list-table:: Sizing of the steered cell (um)
   :header-rows: 1

   * - Group
     - Devices, W / L, fingers
   * - Starving
     - MNS 20.8 / 10, 4 (fast ring 21.243); MPS 35.3 / 8, 8 (fast ring 36.398)
   * - NMOS steering
     - MNI1 and MNI2 0.6 / 0.3; MND1 0.6 / 1.0; MND2 0.4 / 0.67
   * - PMOS steering
     - MPI1 and MPI2 4.0 / 0.3; MPD1 4.0 / 0.45; MPD2 1.5 / 0.17
   * - Sensing inverter
     - MNR 4.0 / 1.35; MPR 9.0 / 0.36
   * - Finishers
     - MNF1 1.5 / 0.2; MNF2 1.5 / 0.13; MPF1 3.0 / 0.2; MPF2 3.0 / 0.13
   * - Gating
     - NAND MNG1 1.0 / 0.4, MNG2 1.0 / 0.13, MPG1 1.0 / 0.4, MPG2 0.5 / 0.13;
       inverter MNX 1.0 / 0.13, MPX 2.0 / 0.13
   * - Tap buffer
     - MNB1 0.8 / 0.4; MPB1 1.6 / 0.4; MNB2 1.0 / 0.13; MPB2 2.0 / 0.13
   * - Bias
     - MN1 10 / 10, 2; MN2 40 / 10, 8; MP3 and MP4 18 / 8, 4; rppd 0.5 by
       19.4; start-up as today; no decoupling

The cell's gate area is 509 um2 (slow ring) and 522 um2 (fast ring), of
which the starving pair takes 490 um2. A ring takes about 4100 um2 and the
bias 790 um2.

.. list-table:: Steered cell at tt, 27 C
   :header-rows: 1

   * - Figure
     - Value
   * - tau_s, tau_f
     - 3.290 ns, 3.220 ns
   * - LSB, delta_even, delta_odd
     - 69.89 ps, 70.03 ps, 69.76 ps
   * - Supply current converting, rings held in reset
     - 0.943 mA, 0.878 mA
   * - Supply current converting at ff, 85 C and at ss, -20 C
     - 1.366 mA, 0.662 mA
   * - Largest excursion of vbn and vbp after the launch
     - 0.85 mV, 0.65 mV
   * - Spread of delta over taps and STOP delays of 0 to 2.4 ns
     - 14.06 ps (odd laps), 8.40 ps (even laps)
   * - Monte Carlo, sigma(delta_i) even and odd laps
     - 17.52 ps, 13.01 ps
   * - Monte Carlo, sigma and mean of the LSB
     - 3.89 ps, 70.17 ps
   * - Monte Carlo, worst DNL and INL
     - 0.77 LSB (seed 20), 0.91 LSB (seed 36)

Kept on one group of devices at a time (10 seeds each), the mismatch gave
these widths (even and odd laps): starving pair 6.35 and 2.50 ps, sensing
inverter 10.17 and 9.60 ps, steering switches and dumps 8.25 and 6.35 ps,
gating, finishers and buffers 8.71 and 7.41 ps. The sensing inverter alone
is over the budget, as the bound above predicts for 0.94 mA, and holding it
to the budget would take about twice the sensing area and so about twice the
current, beyond the current row.

Three defects remain. The dump turns off before the steering switch turns
on, so the starving drain dips to about 0.2 V for a few hundred ps at every
edge, and the switch stack enters triode near the end of the ramp; each
moves the bias lines by 0.1 to 0.3 mV, above the 0.05 mV budget, and the
spread of delta follows the STOP delay. 3000 um2 of MOS decoupling on each
line cut that spread to 8.85 ps (odd) and 5.35 ps (even). The bias carries
about 40 pF of starving gate and settles over microseconds, so the samples
start from the operating point at the full supply.

The Monte Carlo figures come from::

    python3 -m avelo_vernier.check_mismatch --netlist study/delay_cell/steered.spice --held-supply --samples 40 --jobs 3

which reproduced them exactly on the committed netlist (1594 s of CPU). The
other figures of this section, and the breakdown by group, came from study
scripts that were not kept, so they are not reproducible from the
repository.

Steered cell with a make-before-break handover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second build of the steered cell went after its first two defects
(``study/delay_cell/steered_handover.spice``). Each dump became a two-device
stack like the steering path, so that the starving drain sits at one level in
every state. Delayed copies of x and of the tap drive the dumps and the
steering switch next to the starving drain, so that every handover is
make-before-break, and the finishers moved to a delayed copy of the tap. The
steering and dump switches became 1.2 / 0.13 um (NMOS) and 6 / 0.15 um (PMOS),
and the fast ring's starving widths were retuned (MNS 21.19 um, MPS 36.23 um).
The starving devices, the sensing inverter, the gating, the tap buffer and the
bias are those of the first build, without line decoupling.

.. list-table:: Steered cell, first and second build, at tt, 27 C
   :header-rows: 1

   * - Figure
     - First build
     - Second build
   * - tau_s, tau_f
     - 3.290 ns, 3.220 ns
     - 3.660 ns, 3.590 ns
   * - LSB, delta_even, delta_odd
     - 69.89, 70.03, 69.76 ps
     - 70.03, 70.14, 69.91 ps
   * - Supply current converting at tt, 27 C and at ff, 85 C
     - 0.943 mA, 1.366 mA
     - 0.957 mA, 1.430 mA
   * - Largest step of vbn and vbp between stages
     - 0.126 mV, 0.366 mV
     - 0.025 mV, 0.041 mV
   * - Spread of delta over taps and STOP delays, odd and even laps
     - 14.06 ps, 8.40 ps
     - 3.68 ps, 1.84 ps
   * - Swing of the starving drains ns and ps over a lap
     - 267 mV, 228 mV
     - 162 mV, 182 mV
   * - Monte Carlo, sigma(delta_i) even and odd laps
     - 17.52 ps, 13.01 ps
     - 21.73 ps, 15.65 ps
   * - Monte Carlo, sigma and mean of the LSB
     - 3.89 ps, 70.17 ps
     - 5.29 ps, 70.65 ps
   * - Monte Carlo, samples beyond the limits
     - 9 of 40
     - 26 of 40

The handover took the bias steps under the 0.05 mV budget and the spread of
delta well under 10 ps, but the code widths spread more. The short switches
give each path its own drain level through their threshold mismatch, and
that charge moves at every handover; no breakdown by group was run to confirm
it. The starving drains still fall by about 60 mV along the ramp, because the
switch gates sit at the full rail. A faster start of the bias was tried with a
switched copy of the multiplier and precharge devices, but none settled at
the right level within 35 ns, so the second build keeps the first build's
start-up. Its Monte Carlo figures come from ``check_mismatch --netlist
study/delay_cell/steered_handover.spice --held-supply --samples 40`` (run on
the same netlist under another name); the other figures came from study
scripts that were not kept, so they are not reproducible from the repository.

Starving devices at the starved node, with ring-local bias lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This cell keeps the present switching but puts each starving device next to
sn and the input and gating switches at the rails, so that no charge is
shared out of sn at switch-on (``study/delay_cell/local_lines.spice``). Each
ring gets its own bias lines, fed from the shared generator through rppd
resistors that carry no DC current and held by MOS decoupling, so that the
edges of one ring reach the other ring's lines only through two RC filters.

The idle starving device's channel charge, about its current times its
transit time, is moved through sn at every edge, so long devices are slow:
with 500 um2 of NMOS at L = 10 um the first lap ran at 41 to 50 ns a stage.
The devices were shortened to L = 2.6 um (NMOS, 364 um2) and 1.3 um (PMOS).
The same charge kicks the lines at every edge, and the kicks of one lap add
up: with 12000 um2 of decoupling on each line the lines move by 35 mV over a
lap, and the stage delay grows by 15 to 18 % from cell 1 to cell 6.

With a larger tap buffer (first stage 3 / 0.5 and 6 / 0.5 um) and a 100 um
input PMOS, 40 samples gave 12.19 and 11.13 ps, sigma(LSB) 3.76 ps over a
mean of 71.60 ps, and 3 of 40 samples beyond the limits, at 1.004 mA. With
today's tap buffer the same cell gave 24.52 and 17.82 ps and 29 of 40. The
local lines cut the spread of delta over taps and STOP delays from 173.7 ps
(lines shared) to 17.4 ps, still over 10 ps, and delta_even and delta_odd
part at the corners (121.7 and 81.4 ps at ss, -20 C). The line decoupling
alone is about 50000 um2, 2.5 times the area row.

These samples ran on the study's own deck, which enables the rings 3 us after
the supply ramp; the scripts were not kept, so the figures are not
reproducible from the repository. ``check_mismatch --held-supply`` on the
committed netlist does not reproduce them: from the operating point the
generator settles at vbn = 0.377 V instead of 0.438 V, and the samples gave a
mean LSB of 125.45 ps (sigma(delta_i) 17.54 and 12.85 ps, 40 of 40 beyond
the limits).

One shared current per ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~

This cell follows finding R24 of the Design review of the architecture plan,
in its third form: each ring has one cascoded NMOS starving current, and every
edge, rising or falling, is timed by it
(``study/delay_cell/shared_current.spice``). A cell discharges its starved
node sn from vdda on every input edge, and a latch passes the input to the tap
when the sensing stage trips, so both lap polarities use the same ramp and
the same sensing threshold. The polarity of a lap changes only the path
through the cell's logic, which is the same in both rings. The two rings
differ only in the width of their starving device.

The cell works as follows.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Signal
     - Function
   * - act
     - High while the input and a late copy of the tap differ, that is while
       the cell's edge is in flight. It is an exclusive OR of the input with
       the tap delayed by two inverters, buffered by two inverters. The late
       copy makes act fall only after the next cell's act has risen.
   * - sn
     - The starved node, loaded by an NMOS capacitor. A PMOS holds it at vdda
       while the exclusive OR is low. While act is high and the sensing stage
       has not tripped, two 16 / 0.13 um switches connect it to the ring's
       current node tn.
   * - dn, dnb, dn2
     - The sensing PMOS's output and two buffered copies. A reset NMOS holds
       dn low while the cell is idle and lets go when the edge starts. The
       sensing PMOS (gate on sn) charges dn once sn has fallen to about
       0.7 V. dnb then cuts sn from tn and dn2 opens the latch, so the tap
       follows the input.
   * - db
     - The ring's bridge node, a PMOS diode with a bleed and 2 pF of MOS
       decoupling. From the trip until act falls, dn2 connects the cell's
       switch node to db, which carries the ring's current across the
       handover. The cascode therefore never loses its headroom, and every
       cell starts its ramp from the same level of tn, because db is shared by
       the ring.
   * - tn
     - The cascode's drain. A switch to vdda takes the current while enable
       or the launch input is low.
   * - vbnr, vcnr
     - The ring's own copies of vbn and vcn, behind an rppd filter each
       (about 2 and 10 kOhm). They carry the same DC level as the shared lines,
       but a handover of one ring reaches the other ring only through both
       filters.

The sizes are in ``sizing/shared_core.toml``; the study script writes the
netlist from them through the circuit of ``avelo_vernier/circuit.py``, from
which the xschem schematic is also written.

.. list-table:: Sizing of the shared-current cell (um)
   :header-rows: 1

   * - Group
     - Devices, W / L
   * - Starving current, per ring
     - MNS 140 / 10, 16 fingers (fast ring 143.66); cascode MNK 16 / 0.5;
       cascode line from a 3 / 10 diode
   * - Filters, per ring
     - rppd 0.5 / 3.6 on vbn and 0.5 / 19.4 on vcn; 120 um2 of decoupling on
       vcnr
   * - Steering, per cell
     - MNI1 and MNI2 16 / 0.13; bridge MNBR 16 / 0.13; precharge MPP 2 / 0.13
   * - Sensing, per cell
     - MPR 40 / 0.4, 4 fingers; reset MNZ 1 / 0.13; load capacitor MCS
       10 / 7.83
   * - Logic, per cell
     - exclusive OR 1 / 0.13 and 2 / 0.13; act buffer 4 / 0.13 and 8 / 0.13;
       latch 2 / 0.13 and 4 / 0.13 with a 0.3 / 0.13 keeper; tap inverter
       2 / 0.13 and 4 / 0.13
   * - Bridge node, per ring
     - diode 4 / 0.3; bleed 20 / 10 on vbn; 240 um2 of decoupling
   * - Bias
     - the beta multiplier and start-up of the other cells

The gate area is 109.0 um2 a cell and 6693 um2 for the core with its 16
cells, about a third of the area row in gate area alone. A lap takes the
current through 8 cells one after another, so the converter carries two
starving currents instead of 32.

First build: a sensing inverter
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The first build sensed sn with an inverter of 3 / 12.6 um NMOS and 40 /
0.56 um PMOS (60 um2, threshold 0.65 V) and had no load capacitor. Its 40
samples gave 8.13 and 8.16 ps per width from cell to cell and none beyond the
limits, at 0.771 mA (commit da1a281). Its waveforms showed that its timing
was not set by the threshold. The long NMOS is strongly inverted while sn
sits at vdda, and as sn falls its channel charge flows into dn, which fell to
-0.56 V and forward-biased the NMOS drain junction. dn crossed vdda / 2 about
1.9 ns after sn had passed the threshold, while sn crawled from 0.65 to
0.40 V. Such a trip cannot be predicted from a threshold and a slope, and it
put a diode into every edge, so the second build replaced the inverter.

Second build: a sensing PMOS
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The sensing PMOS has no device whose channel empties into dn, and the reset
NMOS, driven by axb, holds dn low between edges. Its gate-drain capacitance
still couples the ramp into dn, which dips to about -0.17 V before the PMOS
turns on. The load capacitor gives sn most of its capacitance, and its
length sets tau_s. Note that the kit's PMOS of 40 um in one finger passes
about a tenth of the current of the same device in four fingers at a
source-gate voltage of 0.5 V, so the finger count of the sensing PMOS must
stay that of the sizing file.

A ring's handover steps its own copies of vbn and vcn. Without the filters,
the two rings shared one vbn and one vcn, and each handover of one ring moved
the line under the other ring's ramp. At 85 C the cascode has less headroom
and the starving device sits below its saturation edge, where its gate-drain
capacitance is about 2 pF, so vbn dipped by about 1.2 mV for 1.5 ns at every
handover. The lag between the rings grows by one code width per stage, so
the dip met the other ring's ramp at a different point at every tap, and the
widths of a lap drifted by up to 9.9 ps (ss, 85 C) and followed the STOP
delay (12 ps at ss, 85 C with STOP 1.2 ns later). With an rppd filter of its
own on each line of each ring the drift went away, as the table shows. The
9.9 ps are in ``tests/cases/shared_core_ngspice.toml`` at commit 28a0d9b,
which holds the build without filters; the other figures of this paragraph
came from study runs whose scripts were not kept.

.. list-table:: Shared-current cell, second build with the ring filters, no mismatch
   :header-rows: 1

   * - Figure
     - Value
   * - tau_s, tau_f at tt, 27 C
     - 3.376 ns, 3.306 ns (even laps); 3.342 ns, 3.272 ns (odd laps)
   * - LSB, delta_even, delta_odd at tt, 27 C
     - 69.62 ps, 69.62 ps, 69.62 ps
   * - LSB over the nine corners and temperatures, before trim
     - 39.38 ps (ff, 85 C) to 109.12 ps (ss, -20 C)
   * - Largest abs(delta_even - delta_odd) over the nine points
     - 0.30 ps (ss, -20 C)
   * - Supply current while converting
     - 0.645 mA at tt, 27 C; 0.419 to 1.021 mA over the nine points
   * - Spread of the code widths over the taps of one lap, nine points
     - at most 1.0 ps (ss, -20 C, even lap)
   * - Spread of the code widths over taps and STOP delays of 0 to 2.4 ns
       at tt, 27 C
     - 2.00 ps (even laps), 1.96 ps (odd laps)
   * - Largest step of a line across a slow-ring handover (0.2 ns before to
       0.5 ns after the tap edge)
     - the slow ring's own vbnr 0.607 mV and vcnr 0.495 mV; the shared vbn
       0.204 mV and vcn 0.116 mV; db 22.7 and 25.2 mV

The resistor of the bias takes the specification's corner with the MOS
(wcs with ss, bcs with ff). The first build's corner figures above were run
with the typical resistor at every corner.

Over 40 samples at tt, 27 C the edges spread from cell to cell by 6.68 and
6.54 ps (slow ring, even and odd laps) and 5.94 and 6.25 ps (fast ring), so
the widths spread by 8.94 and 9.05 ps from cell to cell. The LSB spread by
6.10 ps over a mean of 68.31 ps, which the trim corrects. The worst sample
had 0.39 LSB of DNL and 0.63 LSB of INL, and no sample passed either limit.
The second build therefore holds the budget as the first did, at 0.645 mA
instead of 0.771 mA.

A ring's own lines still step by about 0.5 mV at each of its handovers,
against the 0.05 mV budget, but the step is the same at every handover of
that ring, so it moves every cell of the ring alike. The shared lines, which
reach the other ring, step by 0.20 and 0.12 mV in these runs, which also
hold the fast ring's own handovers where they fall into the window.

The tool's model
^^^^^^^^^^^^^^^^

``avelo_vernier/shared.py`` models this cell from the device tables, and its
search wrote the load capacitor's length and the fast ring's width of the
sizing file. Against the recorded ngspice runs it gives:

.. list-table:: Tool against ngspice, second build with the ring filters
   :header-rows: 1

   * - Figure
     - Tool
     - ngspice
   * - tau_s at the nine points
     - 2.073 to 5.193 ns
     - 2.059 to 5.258 ns, within 1.7 % of the tool at every point
   * - LSB at the nine points
     - 40.55 to 109.79 ps
     - 39.38 to 109.12 ps, within 3.0 % of the tool at every point
   * - Supply current at the nine points
     - 0.424 to 0.972 mA
     - 0.419 to 1.021 mA
   * - Sigma of an edge from cell to cell
     - 5.44, 5.36, 5.33, 5.26 ps
     - 6.68, 6.54, 5.94, 6.25 ps
   * - Sigma of the LSB
     - 5.34 ps
     - 6.10 ps
   * - Step of the slow ring's own vbnr and vcnr at a handover
     - 0.42 and 0.49 mV
     - 0.61 and 0.50 mV

The tool's sigmas lie 10 to 19 % under the samples'. The budget moves every
device of the cell on its own and puts the NMOS of the inverter that drives
dnb first (3.6 ps an edge), then the sensing PMOS (3.2 ps), the NMOS of the
inverter that drives axb (1.9 ps) and the two switches (0.9 and 0.7 ps), and
the cascode (3.0 ps) and the starving device (1.5 ps) first among the
devices that move the LSB.

The figures of the second build come from::

    python3 -m avelo_vernier.shared size --jobs 2
    python3 study/delay_cell/shared_current.py --record tests/cases/shared_core_ngspice.toml --jobs 7
    python3 study/delay_cell/shared_current.py --stop-delays 0,0.6,1.2,1.8,2.4 --jobs 5

``--record`` runs the nine points, the 40 samples (seeds 1 to 40, from the
operating point at the full supply) and the handover steps, and writes their
figures for ``tests/test_shared.py``; it took 114.8 core-minutes. The first
build's figures, its breakdown by device group and the commands behind them
are in this page as it stood at commit da1a281.

Outcome
-------

The three cells that carry their own starving devices reach no better than
12.19 and 11.13 ps per width within the current row, and the analysis above
shows why: a switched starving device kicks the shared lines at every edge,
and 32 steered currents tie the sensing bound to the current row.

The cell with one shared current per ring meets the budget in both its
builds. The second build, with the sensing PMOS and the ring filters, is the
cell that stays: 8.94 and 9.05 ps per width from cell to cell over 40
samples, none beyond the limits, 0.645 mA and about 6700 um2 of gate, and
widths flat within 1 ps over every lap at the nine points. The tool models it
within 2 % of ngspice on tau_s and 3 % on the LSB at every corner and
temperature, sizes its load capacitor and its ring ratio, and gives its
mismatch budget device by device. What it
still lacks is listed in the pending list: its schematic is written from the
sizing file (``xschem/shared_core/``) but the signed-off core and its layout
still carry the present cell, a ring's own lines step by about 0.5 mV at each
of its handovers against the 0.05 mV budget, the untrimmed LSB spans 39 to
109 ps (a ratio of 2.8) for a trim that is not built yet, and the tool's
sigmas lie 10 to 19 % under the samples'.
