.. ---------------------------------------------------------------------------
.. flow.rst  design notes of the sequencer layout flow
.. ---------------------------------------------------------------------------

Sequencer flow notes
====================

The sequencer (rtl/sequencer.sv, top sequencer) is taken from RTL to a
routed layout on sg13g2_stdcell by the kit's stock OpenROAD-flow-scripts,
platform ihp-sg13g2. flow/sequencer_flow.sh runs the flow into a work folder
under build/ with the settings of flow/config.mk and the constraints of
flow/constraint.sdc. It then times the routed layout once at the slow and
once at the fast library, checks the antennas of the final database and
copies the router's own DRC report and metrics. tools/flow_report.py reads
these files and prints the figures of the logic_flow bench. `make flow` runs
both into build/flow, and `make flow-png` redraws doc/sequencer_layout.png
from that run with tools/layout_png.py.

1. Constraints
--------------

The clock is 40 MHz. The constraints are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - clock period
     - 25 ns
     - 40 MHz
   * - clock uncertainty
     - 0.25 ns setup, 0.05 ns hold
     - the tree is propagated, and the derate already widens hold
       (section 2)
   * - input delay
     - 5.0 ns max, 0.5 ns min, driven by sg13g2_buf_2
     - frame settings and start come from registers on the same clock,
       and rst_n is timed for recovery and removal
   * - output delay
     - 5.0 ns max, 0.5 ns min
     - each line feeds a kit buffer and a level shifter before the analog
       blocks
   * - output load
     - 20 fF
     - a kit buffer or inverter (5.3 fF at most) plus a level shifter input
       (about 10 fF) and wire

2. Flow settings
----------------

The settings that differ from the platform's defaults are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - the stock flow otherwise repairs the typical library alone
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns, 0.5 ns
     - room for the 5 % derate, which the flow does not apply
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 50 um
     - the Liberty fanout limit of 8 holds for the clock tree too
   * - MAKE_TRACKS
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the 0.48 um site and the 3.78 um row
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
     - leaves the detailed router room, which then needs four iterations
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells are left out, as signoff's notes on closing a stock
       flow advise for this platform
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 %, 0.60
     - a trial at 25 % still had one routing violation after eleven router
       iterations and was stopped
   * - SYNTH_HDL_FRONTEND
     - slang
     - the RTL uses SystemVerilog types

The first run, on the sequencer with the 8-bit t_int, had 0.25 ns of clock
uncertainty for hold as well and a hold margin of 0.2 ns. The flow then added
64 hold delay cells to 291 cells, mostly on the short paths between
flip-flops at the fast library. The hold uncertainty is 0.05 ns since, and the
11-bit sequencer needs no hold delay cells.

With 100 um between clock buffers, the tree builder placed the root buffer
and the 16 leaf buffers of the 11-bit sequencer and no level between them, so
the root drove 16 inputs against the limit of 8. At 50 um it builds 21 clock
buffers, each with at most 4 loads.

3. Figures
----------

Each corner is timed in its own OpenROAD session with only that library
loaded, on the final database with the flow's extracted parasitics
(6_final.spef) and with set_timing_derate -early 0.95 -late 1.05. The kit's
extraction rules have one RC corner, so both libraries see the same
parasitics. Every driver is annotated except the outputs of the dummy
loads that the tree builder adds (nine on the CDS sequencer), which drive
nothing.

Violations are the sum of four counts. The first is the routing DRC
violations in the detailed router's final report, which must agree with the
router's own count. The second is the antenna violations (nets) that
check_antennas finds on the final database. The third is the slew,
capacitance and fanout violations that the flow's finish report
(6_finish.rpt) counts at the platform's typical library, each printed as a
figure of its own. The fourth is limit_violations, the pins over a Liberty
slew, capacitance or fanout limit in the worse of the two corner reports. A
pin over a limit in both the finish report and a corner report counts twice,
which only matters once the figure is already above its limit of 0. A
missing, unreadable or contradictory report or count fails the bench, and so
does a slack of 1e6 ns or more, which OpenSTA reports for an unconstrained
design.

The figures of the sequencer with the CDS mode are given in the following
table, from `bash flow/sequencer_flow.sh build/flow_cds && python3
tools/flow_report.py build/flow_cds` on the RTL of commit 2e58482
(2026-12-21), the same commands that the logic_flow bench runs. The 11-bit
t_int sequencer before the CDS mode gave 18.047 ns of setup slack (slow) and
0.087 ns of hold slack (fast) from `signoff sim` of the logic_flow bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Worst
   * - setup slack
     - 18.076 ns
     - 19.073 ns
     - 18.076 ns
   * - hold slack
     - 0.313 ns
     - 0.101 ns
     - 0.101 ns
   * - violations
     -
     -
     - 0 (routing 0, antenna 0, finish report 0, corners 0)
   * - limit violations
     - 0
     - 0
     - 0

The core is 19737 um2 inside a die of 176.64 x 176.64 um (31202 um2), which
keeps the platform's 17.5 um margin for the supply rings. It holds 478 cells
(8174 um2, of them 71 flip-flops and 21 clock buffers) and 3264 fill cells,
against 394 cells (59 flip-flops) and a core of 15807 um2 before the CDS
mode. The flow inserted no hold delay cells. The flow's own last figures,
over both libraries at once and without derate, were 18.182 ns of setup and
0.108 ns of hold slack.

The run above took 169 CPU seconds (168 s of wall time) on one thread. The
bench took 259 and 247 CPU seconds in its last two runs before the CDS mode
(258 and 240 s of wall time). Before the clock tree was changed, two threads
took 275 to 299 CPU seconds in three runs and one thread 265 and 285 in two,
on the same loaded machine, so the script keeps one thread.

4. Checks not in the figures
----------------------------

The platform's minimal KLayout deck (sg13g2_minimal.lydrc) was run once on
the final GDS, outside the bench. It gave 15 markers, every one of a global
density or fill coverage rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1
and TopMetal2), which apply to the whole chip. No width, spacing or
enclosure rule was flagged. The flow's `make lvs` fails as installed and was
not run, so the sequencer layout has no LVS.
