..
   ------------------------------------------------------------------------------
   design_review.rst  design review findings and their cover
   ------------------------------------------------------------------------------

=====================
udspine design review
=====================

udspine finds the boundary timing of sky130 macros whose clock and
asynchronous pins fan out along long spines, by transistor-level search in
ngspice. The design review read the plan before any code was written, and each
of its findings is fixed in the section of the architecture named beside it.

The first cells are built. They are the zero-length characterisation of
sky130_fd_sc_hd__buf_2, sky130_fd_sc_hd__clkbuf_8 and
sky130_fd_sc_hd__dfrtp_1 at tt. The wire model is built as well: the kit's
wire terms, the spine description and its limits, the hand model, its ladders
and Elmore delay, the lecture claims measured in ngspice, and the hand model's
calibration against Magic. A finding whose part is not built yet names the row
of the pending list (``signoff/pending``) under which that part will land with
its cover.


1 Findings
==========

The table below gives each finding of the design review with its failing case,
severity, fix and covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - R1
     - The hand capacitance leaves out the fringe shielded by neighbours and
       the overlap to the cells under the spine. On met1 at 0.14 um with
       neighbours at 0.14 um it gives 310 aF/um against 233 from Magic, and on
       met2 over four dfrtp_1 it gives 78 against 122, so the extraction and
       crosstalk checks would fail on clean nets.
     - high
     - The hand model applies the tech file's fringe shielding and the overlap
       to the cells' li1 and met1 over the covered length (the architecture,
       section 4). It is compared with Magic on a bare wire, a bare pair and a
       wire over a row, within 10% on capacitance, before the crosstalk check
       gates.
     - ``udspine check calibration`` (reports/calibration_tt.md): the hand
       model against Magic on the twelve calibration layouts, met1 to met4.
       tests/test_calibration.py works the bare, pair and plate terms by hand.
       The per-net totals of the spines themselves are not built yet
       (plan:extraction:totals).
   * - R2
     - Extracted over the flattened row, the spine becomes a mesh through the
       cells (137 resistors, 56 loops) with no node named for any pin, and the
       driver-to-gate resistance reads 535 to 894 ohm against 38 ohm of spine
       and vias. Path tracing, Elmore delay and the SPEF pins are then
       undefined.
     - high
     - The driver via and each tap via carry a label, the spine is cut at the
       tap nodes, and each cell attaches there as its own C-extracted netlist.
       Elmore delay and moments come from nodal analysis, G·m(k) = C·m(k−1),
       which accepts loops (the architecture, sections 5 and 6).
     - Elmore delay by nodal analysis agrees with both tree forms to 1e-9 on
       the five-capacitor tree of Lecture 11 and on the spine ladders, and
       matches the low-frequency group delay of an ngspice AC run on a network
       with a loop (tests/test_network.py, tests/test_wire.py). The named
       nodes of an extracted spine are not built yet
       (plan:extraction:magic-layouts).
   * - R3
     - A step that passes when the output reaches 90% inside the window finds
       the capture edge, not the kit's 10% push-out. For zero-length dfrtp_1
       the push-out point lies at 0.20 ns and the capture edge at 0.275 ns, so
       recovery plus removal came out 0 where the kit has +72 ps.
     - high
     - Recovery passes when CLK-to-Q is within 10% of its undisturbed value.
       Removal passes when Q stays within 10% of its rail and the next edge
       still captures. Bisection stops at 0.5 ps, and the build stops if
       recovery plus removal is not positive at a table point (the
       architecture, section 7.2).
     - tests/test_search.py (the 10% limit just inside and just past),
       tests/test_exact.py (one recovery and one removal point at the written
       value and 2 ps short), and the arcs check of
       ``signoff run signoff/udspine.toml``. At the macro pins every tap is
       judged in every run (section 9, ``udspine check macro``).
   * - R4
     - The bracket, taken as the zero-length value plus and minus the Elmore
       delay and 200 ps, leaves out the delay difference of the two drivers.
       For a 16-tap dfrtp_1 spine on met2 the expected recovery is +0.24 ns
       but the bracket is −0.45 to −0.01 ns, and at 64 taps the shift is about
       0.7 to 1.0 ns.
     - high
     - The bracket is centred on the reduced-model estimate for both spines,
       with a half-width of 50 ps plus four times the playback error, and is
       doubled up to four times before the point is an error (the
       architecture, section 7.3).
     - At zero length the brackets are seeded from the neighbouring point and
       doubled up to four times, and tests/test_search.py checks that no
       change of outcome after four widenings is an error. At the macro pins
       the bracket is centred on the model estimate with a half-width of
       2 ps plus its measured error, and the 64-tap pair runs in CI
       (section 9, F3 and F6). The unseen-spine score is not built yet
       (plan:regression:held-out-scoring).
   * - R5
     - The regression features (Elmore delay, far-end slew, driver) cannot see
       the macro-pin transitions. Two samples that differ only in RESET_B
       transition (0.01 and 1.5 ns) have equal features and targets 187 ps
       apart.
     - high
     - The features include both macro-pin transitions and the modelled
       driver delays. The target is the residual after the modelled arrival
       difference and the cell's constraint at the tap slews (the
       architecture, section 8).
     - Not built yet. Rows plan:regression:lhs-fit and
       plan:regression:held-out-scoring, whose scoring on unseen spines spans
       transitions at both ends of the range.
   * - R6
     - A key made of deck text, includes, ngspice version and settings misses
       stimulus values set from Python and the .spiceinit, so a planted fault
       in that code is served the clean value from the copied cache. A fault
       that only moves the reference edge can also leave the bracket empty,
       which ends in an error rather than a caught fault.
     - high
     - The key is the SHA-256 of the complete session input (deck text,
       included files' contents, .spiceinit, each command and alter value,
       ngspice version). Only raw output is stored, and searches and tables
       are recomputed on each run. The recovery window spans a full clock
       phase, so a moved reference edge still yields a value (the
       architecture, sections 7.3 and 7.4).
     - tests/test_spice.py (the key changes with one byte of an alter value,
       a .spiceinit line or an included file, a failed run leaves no entry,
       garbled output and a missing ngspice fail), and the faults check of
       ``signoff run`` with tests/faults/recovery_falling_edge.patch, which
       must yield a wrong value.
   * - R7
     - Planted faults that re-run characterisation in a copy, one entry per
       check and two at a time on 2 cores, cost 18 to 58 core-minutes for even
       the smallest sample.
     - high
     - Each fault is one entry whose build remakes one small table, and the
       entry names the item that fails (the architecture, section 10). The
       falling-edge patch remakes only the dfrtp_1 recovery table.
     - The faults check of ``signoff run`` and the CI wall time. The other
       three faults are not built yet (plan:fault:miller-swap,
       plan:fault:sheet-ohm, plan:fault:reset-nmos-length).
   * - R8
     - The CI budget had no run counts behind it. Six cells at zero length and
       six 8-tap macros cost 41 to 142 core-minutes, and an exactness run on
       each written point adds 12 to 30.
     - high
     - CI runs a named sample, which is buf_2, clkbuf_8 and dfrtp_1 at zero
       length (about 4000 transients) and one 8-tap and one 64-tap dfrtp_1
       macro. Exactness is run on one recovery and one removal point. The
       other cells run in ``udspine study``, whose reports name the run (the
       architecture, section 11).
     - The CI wall time against 60 minutes on 2 cores, with
       ``signoff run signoff/udspine.toml`` run whole, and tests/test_exact.py.
       The two macros run in ``udspine check macro`` (section 9), and the
       other points of both in ``udspine study macro``; the regression's
       study is not built yet (plan:regression:lhs-fit).
   * - R9
     - Three points per transition axis miss the constraint between points.
       Zero-length dfrtp_1 recovery against CLK transition is −275, −352 and
       −401 ps at 0.01, 0.25 and 0.5 ns, and a linear lookup errs 15 ps at
       0.25 ns, still 4 ps with five points.
     - high
     - Constraint tables start 7 by 7 on the kit's transition index. The
       midpoint of each interval is then searched on three lines of the other
       axis, and an interval whose lookup errs by more than 1.5 ps is split,
       for up to three rounds. Delay and slew tables gain midpoints where a
       lookup errs by more than half of 5% or 2 ps (the architecture,
       sections 9 and 10).
     - ``udspine check offgrid`` in ``make test`` (a fresh search at three
       points per table, off the grid in both axes and in the last interval,
       within 3 ps), tests/test_offgrid.py, tests/test_liberty.py
       (interpolation off the grid in both axes and in the last interval) and
       the arcs check of ``signoff run``.
   * - R10
     - A corner change moves Magic's R and C (hrhc met1 at 145 mohm/sq, +16%)
       but not the hand model's, and the per-spine outputs have no corner in
       their path, so a tt Liberty could be judged against ss wires.
     - medium
     - The extraction variant is an input of the kit reader and of the layout
       scripts, and each per-spine output path holds the corner (the
       architecture, sections 3 and 13).
     - The kit reader and the layout scripts take the variant, and a layout is
       refused when its variant is not the corner's. A met1 wire extracted by
       Magic with ngspice(hrhc) lies within the calibration limits of the hand
       model read at hrhc (tests/test_calibration.py). Only the tt corner is
       built, so the ss hand model against the ss extraction waits for the ss
       corner.
   * - R11
     - The set and reset spines of dfbbp_1 skew by 0.39 ns at 64 taps, but
       non_seq_setup_rising and non_seq_hold_rising between SET_B and RESET_B
       were not planned.
     - medium
     - Both are found at the macro pins and judged on Q and Q_N (the
       architecture, section 7.1).
     - Not built yet. Row plan:constraints:dfbbp_1.
   * - R12
     - On long spines buf_2 exceeds its max_capacitance (0.316 pF), and
       far-end slews reach 1.7 to 2.8 ns, past the cells' 1.5 ns
       max_transition and the transient length.
     - medium
     - Such a spine is refused with an error that names the load or slew and
       its limit. The sampling box keeps inside both limits, and the driver is
       drawn from buf_2 and clkbuf_8 alike (the architecture, section 4).
     - tests/test_wire.py refuses a load just over max_capacitance and a
       far-end slew just over max_transition, and passes both just inside.
       The far-end slew is an estimate from the driver's zero-length table and
       the spine's Elmore delay until the driver model lands
       (plan:driver:buf_2 and plan:driver:clkbuf_8).
   * - R13
     - The 64-tap study behind the acceptance had no budget, and CI saw only
       8 to 16 taps, the end with the smallest shift.
     - medium
     - The study has a budget line (about 20 training and 10 unseen spines per
       cell, 2 to 4 hours per corner on 8 cores), and CI runs one 64-tap
       unseen spine (the architecture, section 11).
     - Not built yet. Row plan:regression:held-out-scoring, which adds the
       64-tap spine to the CI wall time.


2 Second review cases
=====================

A second review of the plan found the four cases below, worked from the plan
alone. C2 was then run at zero length; the other three need spines or cells
that are not built yet. The table gives each case with its fix and status.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - failing case
     - fix
     - status
   * - C1
     - The D pin of a macro gets no setup or hold that includes the delay of
       the clock spine. A zero-length hold of −30 ps with 250 ps to the far
       tap shows 80 ps of false slack, because the true hold at the macro pin
       is about +220 ps.
     - D setup and hold are characterised at the macro pins through the clock
       driver and spine, with all taps judged. They are written in the macro
       Liberty and included in the off-grid and unseen-spine checks.
     - Built at the macro pins: setup and hold of D_NEAR and D_FAR to the
       macro CLK pin on both edges, every tap judged, in
       ``udspine check macro`` (section 9). On the 8-tap pair at 0.1/0.1 ns
       hold is +94.0 to +94.8 ps (``udspine check macro`` at commit
       ee359c0) where the zero-length table plus the clock spine's Elmore
       delay gives −43.6 ps. The macro
       Liberty and the unseen-spine check are not built yet
       (plan:output:macro-liberty, plan:regression:held-out-scoring).
   * - C2
     - The reset pulse-width rule passes a pulse that does not reset the flop.
       Q falls with its normal delay, but the latch has not stored 0, so Q
       returns to 1 after RESET_B rises. With CLK high the master must be
       cleared as well.
     - A pulse passes only if each output stays within 10% of its new rail
       after the pulse until the next active edge. The worst case is taken
       over each clock level at which the cell holds state.
     - Held at zero length (``udspine check reset-pulse`` at commit 94d1df3,
       reports/reset_pulse_tt.md).
       With CLK low, pulses of 140 to 180 ps meet the delay-only rule but Q
       returns to one, and Q is held from 190 ps. With CLK high the same is
       true from 150 to 290 ps, and Q is held from 300 ps. The pulse widths
       are not built yet (row plan:constraints:pulse-widths).
   * - C3
     - Coupling between the clock and reset spines is never extracted, because
       each spine is laid out in its own file. 64 dfrtp_1 taps span about
       590 um, and 0.05 fF/um gives 30 fF, which behind 500 ohm is about
       10 ps against the 3 ps limit.
     - The clock and async spines of a macro are laid out and extracted
       together at a stated spacing. Their mutual capacitors are kept in the
       macro netlist, which is used for all constraint runs.
     - Laid out and extracted together: each spine runs over its own pin,
       which puts dfrtp_1's CLK and RESET_B spines on met2 0.31 um apart.
       Magic gives 6.55 fF of coupling at 8 taps and 51.6 fF at 64, against
       6.10 and 48.3 fF of hand sidewall coupling (−6.9% and −6.4%,
       ``udspine check extraction``, reports/extraction_tt.md). The mutual
       capacitors are kept in the pair's network.sp and in the macro netlist
       that every macro-pin run simulates (section 9, K1).
   * - C4
     - The clock-to-output pass rule does not fit latch recovery or clock-gate
       disable. For dlrtp_1 recovery to falling GATE, Q rises from RESET_B, so
       the result follows the testbench. For dlclkp_4 a GATE-fall setup gives
       no GCLK edge, and a hold gives a full GCLK pulse that a stays-at-rail
       rule rejects.
     - Each arc gets its own rule. dlrtp_1 recovery is judged by the
       RESET_B-to-Q delay and by Q held after GATE closes. dlclkp_4 GATE-fall
       setup is judged by GCLK staying low, and GATE-fall hold by an
       undisturbed full GCLK pulse.
     - Not built yet. Rows plan:constraints:dlrtp_1 and
       plan:constraints:dlclkp_4.


3 Findings of the wire model
============================

Building the wire model turned up the cases below. The table gives each with
its severity, fix or reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - W1
     - Magic 8.3 parses ``fringeshieldhalo`` and ignores it. The fringe of an
       edge is shielded by shapes inside ``sidehalo``, spread as
       0.6366·atan(0.02·C·d) with C the area or overlap capacitance beneath.
       A hand model that used ``fringeshieldhalo`` would shield by the wrong
       halo on a kit that sets the two apart.
     - low
     - The kit reader reads ``sidehalo`` only, and the hand model spreads the
       fringe by Magic's own form.
     - ``udspine check calibration``, pair layouts.
   * - W2
     - A hierarchical Magic extraction keeps the wire's substrate capacitance
       over the cells instead of moving it to the cells' shapes, so the wire
       reads high, and it writes the cells' .ext files into the installed kit.
     - medium
     - The layout scripts flatten the row before extracting.
     - tests/test_extract.py (a hierarchical .ext line is refused) and the
       row layouts of ``udspine check calibration``.
   * - W3
     - On met1 no track over dfrtp_1 clears the cell's met1 for a spine with
       two neighbours at minimum spacing, so that spine cannot be laid out.
       A lone met1 spine takes the clear track at 1.515 um (layout
       met1_row_w0p14_l36p8_4xdfrtp_1_y1p515 of ``udspine check calibration``
       at commit 36ea499).
     - medium
     - None yet. The met1 spine with neighbours over dfrtp_1 is refused with
       an error naming the track, and both such layouts of the extraction
       set stand in the pending list as refused.
     - tests/test_calibration.py; rows
       extraction:met1_w0p14_dfrtp_1_CLK_t8_n2_clkbuf_8_l10 and
       extraction:met1_w0p14_dfrtp_1_CLK_t64_n2_clkbuf_8_l10.
   * - W4
     - The L ladder needs 20 sections, not about 10, to come within 5% of the
       distributed line, read on the 50% delay against the URC element and the
       1000-section pi ladder and on the Elmore delay against RC/2
       (``udspine lecture --no-cache`` at commit 36ea499).
     - low
     - None. The L ladder is not used by any later stage, and the report
       states that the claim does not hold.
     - ``udspine lecture`` (reports/lecture_claims.md).
   * - W5
     - Over fets, Magic matches two side-overlap rules for met3 (diffusion and
       poly) and removes the shielded fringe from ground twice. The hand model
       takes the poly rule alone, so it reads 1.2% under Magic on the met3 row
       layout (``udspine check calibration`` at commit 36ea499).
     - low
     - None. The difference lies well inside the 10% limit.
     - ``udspine check calibration``, met3 row layout.
   * - W6
     - Lecture 11's resistance table gives MCON as 152000 mohm, the tech file's
       value for the poly contact, where the tech file gives mcon 9300 mohm.
     - low
     - None. The lecture table is printed for comparison and never used.
     - reports/calibration_tt.md, section 2.


4 Findings of the spine extraction
==================================

Laying out and extracting the spines turned up the cases below. The table
gives each with its severity, fix or reason for none, and the test or run that
covers it. The figures are from ``udspine check extraction`` and
``udspine check crosstalk`` as reported in reports/extraction_tt.md and
reports/crosstalk_tt.md.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - X1
     - Magic's extresist spreads a net's capacitance over its resistor nodes
       where it does not lie. On the 8-tap met2 spine with neighbours, nodes
       inside the cells took 10 of the net's 24 fF, although the coupling to
       the neighbours lies on the spine wire, so a cut by node would hand
       spine capacitance to the cells. Its node capacitances also leave out
       the net's own substrate term.
     - high
     - The spine's capacitance is taken from the net's totals: the whole net
       less each cell netlist's pin capacitance, spread along the spine by
       length, its coupling to each other drawn net placed on that net's
       nearest node. Extresist gives the resistance alone.
     - tests/test_spine_extraction.py (written row, four-tap cut in Magic).
   * - X2
     - Magic puts a label's node on top of the contact that the label marks,
       the lowest of the via stack, so the mcon of a li1 pin and the via1 of
       a met1 pin fall on the cell's side of the tap node.
     - low
     - The hand model's stack resistance runs from the stack's second
       contact up, and the lowest contact is counted in the in-cell
       resistance reported per tap.
     - tests/test_spine_extraction.py (stack resistance);
       ``udspine check extraction`` at commit f8284dd, resistance within
       0.01% on every net.
   * - X3
     - Extresist names a node after any label whose point lies on the net's
       tiles, whatever net the label was put on. A tap label placed on the
       pin's li1 under a neighbour wire became a node of the neighbour. A
       label in the top cell over a subcell's paint only is moved to space.
     - medium
     - Each tap label sits on its own via stack, which is top-cell paint of
       the spine's net only, and each neighbour label on the neighbour wire.
       The reader fails when a label is missing or lies on another net.
     - tests/test_spine_extraction.py (missing label, label on another net,
       no path).
   * - X4
     - Without its via stacks the hand model reads the spine's capacitance
       low above met1, by 5% on met2 to 27% on met4 at 8 taps, and its
       resistance low by the vias.
     - high
     - The hand model carries each stack's resistance and its pads'
       capacitance by Magic's terms over the cell. Over the length of each
       top pad the spine is as wide as the pad, where the pad is the wider.
       The worst capacitance errors left are −9.0% and −8.6% on the met4
       spines without neighbours at 8 and 64 taps. The fringe of the cells'
       edges up into the pads and the pads' bulge beyond the spine wire are
       not modelled in the capacitance.
     - ``udspine check extraction``.
   * - X5
     - A Miller factor of 2 does not bound neighbours that switch against
       the spine when their edge is faster or slower than the spine's.
       clkbuf_8 falls faster than it rises: the rising spine's slew at the far
       tap of the met2 8-tap spine is 105 ps against 84.7 ps for M = 2, and
       the falling spine's is 50.1 ps against 63.5 ps (``udspine check
       crosstalk`` at commit ae2fe00). The worst error over the CI set is
       +28.1% (met4, tap8, falling slew, at commit 07b7209 with the row
       decks and pin capacitances at their chosen settings; +27.1% at
       ae2fe00). The rising spine's
       delay shift from M = 0 to 2 is 25.8 ps against 34.2 ps for 2 Cc
       lumped at the driver.
     - medium
     - None. The limit of 10% stands and M = 2 is listed as a miss. A bound
       that holds needs the neighbours' own edges, which the macro
       testbenches will have.
     - ``udspine check crosstalk``; tests/test_crosstalk.py, rising edge
       expected to fail; row crosstalk:m2.
   * - X6
     - The via1 pad of a minimum-width met2 spine stands 0.06 um beyond the
       wire on each side, so a neighbour at minimum spacing is 0.08 um from
       it at every tap, a spacing error though no short.
     - low
     - None. The layouts serve extraction only, and Magic's figures hold the
       pads' coupling to the neighbours.
     - ``udspine check extraction``, layouts with neighbours.
   * - X7
     - A 64-tap row of transistor-level tap cells takes about four minutes
       for one 6 ns transient, and the hand ladders' three rows longer still,
       so the 64-tap crosstalk runs do not fit in CI.
     - low
     - CI runs the 8-tap spines on met2 to met4; ``udspine study crosstalk``
       runs the 64-tap spines, in 25 minutes on 8 cores. At 64 taps the
       worst errors are −11.1% for M = 0 and −20.2% for M = 2, both on met2
       at the driver pin, and −3.1% for M = 1 (``udspine study crosstalk`` at
       commit 7f932c5). With the row decks and pin capacitances at their
       chosen settings they are −9.9%, −20.5% and −3.4%, so M = 0 lies
       inside its limit by 0.1% (``udspine study crosstalk`` at commit
       07b7209).
     - reports/crosstalk_study_tt.md; row crosstalk-study:m2.


5 Findings of the reduction and driver models
=============================================

Building the pi models, the driver fits and their playback turned up the cases
below. The playback figures are from ``udspine check playback`` on its set of
spines (reports/playback_tt.md, which names its commit), which ``make test``
runs as an accuracy gate. Three kinds of development run at commit 4909cb4
gave the other figures, and their decks are not kept: the 64-tap spines with
linear tap capacitors in the transistor-level run and with the driver model in
front of the full network, which split the errors into load, driver and
reduction; one clkbuf_8 into 64 flops lumped at its pin; and both drivers into
single pi loads. The figures of P4 are those that tests/test_pin_cap.py
measures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - P1
     - One linear capacitance per tap cannot give the three crossings of a
       flop's clock pin. dfrtp_1's CLK draws little charge low in a rising
       swing and much between 60% and 80%: behind 64 flops on met2 the
       reference reaches 20% early and 80% late, so its slew grows 25 ps from
       the driver pin to tap64 where a linear load gives 7 ps. Loaded with
       its charge between the slew thresholds along an ideal ramp, the
       64-tap spine read its rising slew 8% fast with clkbuf_8 and its
       falling slew 7% fast with buf_2 from the load alone.
     - high
     - Each output crossing has its own load: the taps hold their pin's
       capacitance up to that crossing, the charge of each 5% band of the
       ramp weighted by the time a resistive drive takes to cross it,
       measured at the far tap's slew. With one lumped clkbuf_8 into 64
       flops the crossings of the three loads give the pin's slew within
       −0.9% rising and +1.5% falling, where the charge between the slew
       thresholds gives −7.2% rising and −1.3% falling.
     - ``udspine check playback``; tests/test_pin_cap.py (crossings of the
       pin behind 100 kohm against R C ln(1/(1−p)), the weighting by hand,
       the bands); tests/test_worst_picks.py (greatest state of the other
       inputs).
   * - P2
     - A ramp behind a resistance cannot give the three crossings of a lightly
       loaded output: the middle lies at 53% of the low-to-high spread, and a
       ramp gives at most 50%.
     - medium
     - The ramp is fitted to the middle crossing and the spread alone, behind
       the resistance of the output's tail: the time constant between 70% and
       90% of the swing over the node's capacitance.
     - tests/test_driver.py (training points within 1%).
   * - P3
     - The driver model at the effective capacitance by charge at the middle
       crossing gave the 64-tap met2 spine's pin slew up to 5.8% fast against
       the driver cell into the same linear network. A two-pole transfer cannot
       hold the moments of a tap near the driver, whose second moment exceeds
       the square of its first; clipped to one pole, the near taps' slews read
       up to 3.7% fast against the full network. With the load of P1 these
       gave −11.4% with clkbuf_8 and −10.4% with buf_2 (``udspine check
       playback`` at commit 3bd6d3e).
     - high
     - Both slew crossings take the driver at the effective capacitance by
       charge at the upper slew crossing, the load whose spread the driver was
       fitted to; the middle crossing keeps its own. A tap with m2 > m1² is a
       pole and a zero, (1 + a s)/(1 + b s) with b = m2/m1 and a = b − m1,
       which holds both moments. The 64-tap spines then pass, worst +3.7%
       (clkbuf_8, tap2 falling slew).
     - ``udspine check playback``; tests/test_playback.py (the upper
       crossing of the pin, tap7 and tap64 against the full network within
       1%); tests/test_reduce.py; tests/test_driver.py.
   * - P4
     - Behind 100 kohm from a step, dfrtp_1's falling CLK reaches its upper
       slew crossing at 328.6 ps, where its capacitance up to that crossing
       gives 291.9 ps (−11.2%); the rising edge and the other crossings lie
       within 4.1%. The flop draws more charge in a slow tail than along the
       ramp it is measured with.
     - medium
     - None. The playback's tails are steeper than a step's behind a
       resistance, and its spines pass; the case stays as an expected
       failure.
     - tests/test_pin_cap.py, the falling upper crossing (expected to fail);
       row reduction:falling-clock-tail.
   * - P5
     - The ramp behind a resistance does not hold a strongly shielded pi at
       the pin. Into C near 10 fF, R 2 kohm, C far 100 fF, clkbuf_8's rising
       pin slew reads 29% to 32% slow and buf_2's falling 8% slow; at
       R 1 kohm clkbuf_8 reads 9% slow. The playback's spines have pi
       resistances up to 253 ohm, where the same comparison lies within 0.8%.
     - medium
     - None yet. No spine of the set is that shielded; a spine whose pi
       resistance is of the driver's own order needs a driver model with
       a tail that follows its load.
     - tests/test_driver.py, the shielded pi (expected to fail); row
       reduction:shielded-pi.


6 Findings of the repair before the macro pins
==============================================

Before the macro-pin work the package was reorganised, and ten single-site
mutants of ``udspine/`` were drawn at random, each applied to a copy of a built
clone and run with ``pytest -x``. Five were caught. The table below gives the
four survivors that could change behaviour, with the other faults found while
mending them. A fifth survivor, ``value < limit`` made ``<=`` in the driver's
load grid, cannot change a value, because the limit is added to the grid in
either case.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - M1
     - ``udspine check crosstalk`` with ``stale=arguments.spine`` in place of
       ``stale=not arguments.spine`` passed every test: no test ran chosen
       spines beside a whole run, so a run of one spine could have removed
       the other spines' rows or a whole run kept a row under which nothing
       misses.
     - medium
     - Tests run the command on a pending list of its own with the
       simulation stubbed.
     - tests/test_crosstalk.py (chosen spines leave the other rows alone, a
       whole run fails on a row under which nothing misses, in three cases
       each).
   * - M2
     - ``udspine lecture`` with ``cache=arguments.no_cache`` passed every
       test: the default run could have simulated afresh and ``--no-cache``
       read the cache.
     - low
     - A test counts the ngspice starts of the real sessions, with a stand-in
       ngspice on PATH.
     - tests/test_lecture.py (4 starts on an empty cache, none on a second
       run, 4 with ``--no-cache``).
   * - M3
     - A calibration wire over exactly one cell was never drawn in a test, so
       ``self.cells[0] > 1`` in place of ``>= 1`` survived. A count and cell
       name given in the wrong order raised a TypeError instead of the
       layout's own error.
     - low
     - The row is checked for an integer count of at least 1 and a cell name.
     - tests/test_extract.py (one cell drawn; zero, negative, float and
       swapped fields refused).
   * - M4
     - No crosstalk error lay exactly on the 10% limit, so ``>=`` in place of
       ``>`` survived, though the reports count 10% as inside the limit.
     - low
     - Cases at ±10.0% beside ±9.99% and ±10.01%.
     - tests/test_crosstalk.py (limit per Miller factor).
   * - M5
     - A truncated entry of ``build/cache`` ended ``udspine lecture`` in a
       JSONDecodeError traceback that named no file.
     - medium
     - An entry that cannot be read, or that does not hold a finite value of
       every measure of its step, is a miss: the step is simulated again, the
       entry rewritten, and a note names the entry. Nothing is read from it.
     - tests/test_spice.py (nine kinds of bad entry, each against a real
       ngspice run).
   * - M6
     - A step served from the cache never reached ngspice, so a miss after
       such steps ran without their alters. Every deck of the project alters
       all its sources in each step, so no committed figure was affected, but
       a step that leaves a source to an earlier one would be stored wrong
       under a valid key.
     - medium
     - A miss first runs, in order, the earlier steps of its session that
       were read from the cache. A session that misses late pays for its
       whole length; a clean build pays nothing.
     - tests/test_spice.py (a step that depends on an earlier step's alter,
       with its own entry truncated).
   * - M7
     - The hand resistance left out the via pads on the spine layer: 535.43
       ohm against Magic's 528.57 ohm on the 64-tap met2 spine (+1.30%,
       ``udspine check extraction`` at commit 73c3b92).
     - low
     - Over each top pad the spine is as wide as the pad, and each span
       between stacks takes half a pad at each end (row X4). Every net of
       the extraction set now reads ±0.00% against Magic.
     - tests/test_spine_extraction.py (hand against Magic within 0.1% on
       met1 to met4); tests/test_wire.py (one pad by hand);
       ``udspine check extraction`` at commit f8284dd.
   * - M8
     - The Magic tests were skipped where Magic was missing, so a machine
       without it passed them.
     - low
     - The skip is removed, and a missing Magic fails with the extraction's
       own error.
     - tests/test_spine_extraction.py.


7 Findings of the cheaper runs
==============================

Before the macro pins, the runs were made cheaper without changing what they
measure: each deck family runs at its measured cheapest setting, constraint
points take predicted brackets, a session holds one table row's worth of
points, and ``make test`` times its steps. The table below gives the review's
findings F3 to F5 on the revised plan and the faults found on the way, with
their cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - F3
     - The 64-tap clock and async pair of the extraction set drove RESET_B
       from buf_2: a hand load of 332.6 fF against buf_2's max_capacitance
       of 315.87 fF, and a far-end rise slew of 1.76 ns (1.80 ns in
       ngspice) against the 1.5 ns max_transition (tests/test_spine_extraction.py).
     - high
     - Each spine of a pair is held to its driver's max_capacitance and its
       pin's max_transition, with its coupling to the other spine grounded
       (M = 1). The 64-tap pair has clkbuf_8 on both spines (RESET_B load
       332.50 fF against 909.13 fF, far-end slew 0.471 ns), with a 9.5 um
       CLK lead that keeps the RESET_B lead inside 20 um. The 8-tap pair
       keeps buf_2.
     - tests/test_spine_extraction.py (the buf_2 pair refused naming its
       figure and limit, limits just inside and just past, the load against
       a hand sum of its terms); ``udspine check extraction`` at commit
       07b7209. Its macro-pin run in CI is in section 9.
   * - F4
     - Values bisected to 0.5 ps cannot show the 0.1 ps rule of the settings
       comparison.
     - medium
     - ``udspine study settings`` bisects each constraint of its sample to
       10 fs and compares delays, slews and driver crossings at fixed stimuli,
       against reltol 1e-5 with gear at half the step. Every reltol 1e-3
       candidate of the cell, row, driver and pi decks missed (up to 0.67 ps
       and 0.64%). The cell family runs at reltol 1e-4 with trap at 200 ps
       (0.008 ps, 0.064% on slews), the row family at reltol 1e-4 with trap
       at 40 ps (0.060%), the driver and pi decks at reltol 1e-4 with gear
       (0.051%), and the capacitance decks at reltol 1e-3 with gear at 50 ps
       (0.088%, row S4).
     - tests/test_settings.py (the choice just inside and past 0.1 ps and
       0.1%, a missing family and a garbled figure refused);
       ``udspine study settings`` at commit f8e32a8.
   * - F5
     - The least count of a bracket and the bar of 6 transients a point.
     - medium
     - Each point is bracketed about a prediction, with twice the worst
       error of that kind of prediction so far and at least 1 ps, tried from
       the centre out, so a 1 ps bracket costs 3 transients. A midpoint
       check is two outcomes at 1.5 ps either side of the interpolated
       value, one when it passes below, in place of a search.
     - tests/test_predict.py; ``udspine bench`` at commit f8e32a8: 5.54
       transients a point on recovery and 5.12 on removal for the points'
       own searches and tests (6.72 and 6.15 with the midpoint tests that
       added no line), against 8.60 and 8.35 with neighbour seeds and 12.12
       and 12.00 plain, every value within 0.39 ps of plain bisection.
   * - S1
     - A session read the kit's model section through ``.lib`` in 7.2 s
       (``time ngspice -b`` on one dfrtp_1 deck in each form, at commit
       69d5ce1), so sessions of one table row each would have added about
       100 model loads to ``make lib``.
     - medium
     - The decks include the section's own lines written out with absolute
       includes, read in 1.0 s. The values are those of the ``.lib`` line.
     - tests/test_sessions.py (a delay step through both, equal to every
       digit; a missing section refused).
   * - S2
     - One session per table ran 290 s for recovery and 669 s for removal
       (``udspine lib`` at commit e922a2a, reports/cells_tt.md before this
       change).
     - low
     - Each row's worth of points is a session of its own. A split table
       gives the values of one session to every digit.
     - tests/test_sessions.py (a recovery and a delay table split and
       whole); ``udspine lib --no-cache`` at commit 0ac4985, whose longest
       session ran 28.0 s in the removal table on 4 workers.
   * - S3
     - The pi deck's earlier setting (reltol 1e-6, trap) lay 0.11% from the
       reference on the 8-tap pi model's driver-pin rise slew, and a run at
       reltol 1e-7 outside the study lay 0.04 to 0.05% from it, so on this
       deck the reference carries about half of the 0.1% rule itself.
     - low
     - None. The family runs at the setting the rule picks, reltol 1e-4
       with gear; the playback figures move by about 0.1% against their 5%
       limit.
     - ``udspine study settings`` at commit f8e32a8, section 4 of its
       report.
   * - S4
     - The settings sample held no capacitance deck, yet the pin and
       crossing capacitance decks ran at the cell family's setting: with
       trap at 200 ps the pin capacitances rose by up to 16% (RESET_B
       3.780 to 4.401 fF), and the 64-tap pair test, whose load takes them
       from the library, failed. The study then showed a fault of the
       earlier setting too: with gear at 100 ps the falling charge of CLK
       and D read 12.8% and 15.5% above the reference, so the sample's CLK
       and D capacitances, means of rise and fall, were 6.4% and 7.8% high.
     - high
     - The two capacitance decks form a family of their own, whose
       candidates take the baseline step and half it against reltol 1e-5
       at a quarter of it. They run at reltol 1e-3 with gear at 50 ps
       (0.088%). CLK now reads 2.071 fF and D 2.152 fF, 6.0% and 7.2%
       below the sample at commit 69d5ce1.
     - tests/test_settings.py (the family's steps and reference, its 0.1%
       rule just inside and past); tests/test_spine_extraction.py (the
       64-tap pair's load); ``udspine study settings`` at commit f8e32a8;
       ``udspine lib --no-cache`` at commit 0ac4985.



8 Findings of the full zero-length library
==========================================

dfrtp_1 now carries every constraint at zero length: setup and hold of D on
both edges, recovery, removal, and the pulse widths of CLK (high and low) and
RESET_B (low). Those tables cost more than CI can hold on 2 cores, so the
library is split into the CI sample and a full library built by
``make lib-full`` (README section 3). The table below gives the review's F1
with the run that covers it and the faults found on the way.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - F1
     - The CI budget did not close: the parts built took 54.1 min on 2 cores
       at commit 16adf27, and dfrtp_1's setup and hold tables would add about
       1900 core-s. Built, the two setup tables took 1037 core-s at commit
       7bed566, the two hold tables 2085 core-s at commit 8806760 and the
       three pulse-width tables 241 core-s.
     - high
     - The CI sample keeps buf_2 and clkbuf_8 delay, slew and capacitance,
       and dfrtp_1's clock-to-output, clear, recovery and capacitance, which
       the faults need. Removal, setup, hold and the pulse widths are built
       by ``make lib-full`` (21 min on 8 cores at commit 8806760 with all
       but the hold tables read from the cache; hold fall alone took
       1171 s) into the
       committed ``lib/udspine_full_tt.lib``, which CI judges with
       ``signoff run signoff/udspine_full.toml``, with its sample tables
       against the sample just built (0.5 ps or 1%), and with fresh searches
       at eight fixed points of its other tables (0.5 ps).
     - ``.ci/run`` on a clean clone on 2 cores at commit 5545fe0, table
       below;
       tests/test_full_library.py (a sample table just inside and past
       0.5 ps and 1%, a capacitance past 1%, a missing, garbled or
       misshapen library); reports/signoff_full_tt.md.
   * - H1
     - Hold judged only with Q already holding the value that the edge
       captures passed at −507.6 ps on the fall table at CLK 282 ps, D
       1288 ps, where ``signoff run signoff/udspine_full.toml`` at commit
       7bed566 found the cell failing at −482.2 ps from Q = 0. With Q taking
       the captured value at the edge, the hold at that point is −375.7 ps
       (bisected to 0.5 ps with the hold bench of commit 8806760, outside
       the library).
     - high
     - Hold is the worst over both histories of Q: already holding the
       captured value, and taking it at the edge, judged from the edge's
       undisturbed settling pushed out by 10% of its delay until the next
       edge. The second history binds at every point probed, and moves hold
       at 10/10 ps from −95.7 to −26.9 ps (fall) and from −45.9 to −37.1 ps
       (rise), by ``udspine lib --corner tt --full`` at commits 7bed566 and
       8806760. The kit median of the constraints that
       ``signoff run signoff/udspine_full.toml`` records went from 16.6% to
       9.4% between the same two libraries.
     - tests/test_setup_hold.py (each history's window, both required, data
       leaving before it arrives); ``make lib-full`` at commit 8806760,
       reports/signoff_full_tt.md.
   * - H2
     - The held-state pulse rule gives RESET_B 302.9 ps at 10 ps, bound by
       CLK high, against the kit's 180.8 ps, which lies among the clears of
       140 to 180 ps that meet the delay-only rule with CLK low while Q
       returns to one (``udspine check reset-pulse`` at commit 07b7209,
       reports/reset_pulse_tt.md). From 122 ps on CLK high, 202 ps on CLK
       low and 282 ps on RESET_B, every pulse width lies at the width where
       its two ramps meet at the rail (``udspine lib --corner tt --full``
       at commit 8806760).
     - low
     - None. A pulse narrower than its ramps cannot carry the transition of
       the table's index, and the kit writes the same width at 0.5 and
       1.5 ns. The points at that floor are counted in
       reports/kit_constraints_tt.md.
     - tests/test_pulses.py (clears of 140 to 180 ps meet the delay-only
       rule and fail the held-state rule; the written RESET_B width at 10 ps
       is at least 190 ps); reports/kit_constraints_tt.md.
   * - H3
     - The settings study's sample holds no setup, hold or pulse-width deck,
       and these decks run at the cell family's setting (reltol 1e-4, trap,
       200 ps). Bisected to 10 fs outside the study at commit 8806760, hold
       on the fall table at CLK 282 ps, D 1288 ps lies 1.03 ps from the
       reference, hold fall at 10/10 ps 0.45 ps and the CLK high width at
       10 ps 0.11 ps, against the 0.1 ps rule; gear at 100 or 200 ps lies
       0.24 ps from it at the first point and 0.12 ps at the second. Setup
       rise and fall and hold rise at 10/10 ps and the CLK low and RESET_B
       widths at 10 ps agree within 0.01 ps.
     - medium
     - Open in ``signoff/pending`` as ``settings:cell:hold``. The shift is
       below the 0.5 ps resolution at 10/10 ps and 6% of the off-grid limit
       at the slow point; the study is to take these decks into its sample
       and choose their family's setting, which no candidate tried here
       meets on hold fall.
     - The probe named; ``udspine study settings`` once these decks are in
       its sample.
   * - H4
     - Search transients per point are above the bar of 6 on three tables:
       setup rise 6.04, hold rise 7.75 and hold fall 9.49, where each hold
       step runs both histories. A pulse-width point searches two states at
       about 6 to 7 transients each (12.6 to 14.4 a point). The figures are
       those of ``udspine lib --corner tt --full`` at commit 8806760.
     - low
     - None in this change. The tables are built outside CI, and the CI
       budget is met without them.
     - reports/cells_full_tt.md, section 2.
   * - H5
     - The fourth planted fault doubles the length of X12 in dfrtp_1, the
       NMOS gated by RESET_B from a_1462_47 to VGND under X2 in the
       pull-down of a_1283_21, which drives the Q inverter.
     - none
     - At 10 ps and 0.5 fF it moves the rising clock-to-output delay from
       300.60 to 315.75 ps (+15.15 ps, +5.0%) and recovery at 10/10 ps from
       −201.66 to −197.27 ps (+4.39 ps), by ``udspine lib --corner tt`` on
       a copy of commit 21dc691 with the patch applied, so ``rebuilt`` of
       the sample fails on value.
     - ``[[fault]]`` entry with tests/faults/reset_nmos_length.patch in
       ``signoff run signoff/udspine.toml``.

The clean-clone run that covers F1 (``HOME=$(mktemp -d) CI=true taskset -c 0,1
bash .ci/run`` at commit 5545fe0) gave the step times below, against the run
at commit 43ec2bb before the split. It ended with SIGNOFF PASS on the sample
(7 checks, 4 of 4 faults) and on the committed full library (5 checks), and
its built sample was byte-equal to ``lib/udspine_cells_tt.lib``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - step
     - 43ec2bb (s)
     - 5545fe0 (s)
   * - install
     - 52
     - 53
   * - lib (the sample)
     - 406
     - 290
   * - pytest
     - 240
     - 294
   * - offgrid
     - 16
     - 9
   * - calibration
     - 17
     - 18
   * - extraction
     - 58
     - 75
   * - crosstalk
     - 40
     - 63
   * - playback
     - 485
     - 534
   * - lecture
     - 21
     - 20
   * - full (``udspine check full``)
     - none
     - 43
   * - signoff-full (``signoff run signoff/udspine_full.toml``)
     - none
     - 10
   * - signoff, with its faults
     - 480
     - 733
   * - CI wall time
     - 1815
     - 2142


9 Findings of the macro pins
============================

dfrtp_1 is now characterised at the macro pins of the two CI pairs: every
figure of the 8-tap met2 pair (recovery, removal, the CLK high and low and
RESET_B low pulse widths, and setup and hold of D_NEAR and D_FAR on both
edges) and recovery and the CLK high pulse width of the 64-tap pair with
clkbuf_8 on both spines, each found by bisection on the transistor-level row
with every tap's Q probed, beside its model estimate and the users' present
method (README section 7). The table below gives the review's F2, F3 and F6
with the runs that cover them and the faults found on the way. The probes it
names were run on the row outside the checks while this change was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - F2
     - A pulse estimate built from two independent edges: a 300 ps CLK
       pulse through clkbuf_8 into the 64-tap pair is 153 ps wide at the
       driver pin and 136 ps at tap64, where isolated edges predict 279 ps.
     - high
     - The estimate drives the whole pulse through both driver cells'
       netlists into the pi models of their spines and takes each tap's
       waveform by its two-moment transfer. A pulse that does not pass the
       cell's input threshold at a tap is refused as a fail, and one that
       peaks short of its rail band is kept and noted as a triangle: near
       the 64-tap CLK high width (399.1 ps direct) the row's tap64 CLK
       peaks at 1.22 V and every flop still captures, so refusing pulses
       short of 1.62 V put the estimate at 537.7 ps (+138.8 ps, run of
       ``udspine check macro`` before commit f7e0e7d). The estimate is
       357.4 ps (−41.7 ps, ``udspine check macro`` at commit ee359c0), a
       triangle peaking at 1.27 V at tap64. At 400 ps the reduced load
       gives 1.43 V at the driver pin and 1.38 V at tap64, the full
       extracted network with the same linear pin capacitance 1.43 and
       1.38 V, and the row 1.33 and 1.22 V, so the
       rest of the miss is the tap cells' own load on a partial swing, which
       no linear pin capacitance holds.
     - ``udspine check macro`` (the 64-tap CLK high width, estimate and
       direct side by side; a miss past the widest bracket is an error with
       both figures, tests/test_macro.py); tests/test_taps.py (a pulse too
       narrow to pass the input threshold at the far tap of a case written
       for it is refused, and a wide one is not).
   * - F3
     - The 64-tap pair must run in CI, inside section 4's limits.
     - high
     - The 64-tap pair of section 7 (clkbuf_8 on both spines, RESET_B load
       332.50 fF against 909.13 fF in ``udspine check extraction`` at commit
       07b7209) runs recovery and the CLK high width at
       0.1/0.1 ns in ``udspine check macro``: recovery −202.5 ps and the
       CLK high width 399.1 ps, both bound at tap64, against estimates of
       −181.5 and 357.4 ps and the present method's −123.2 and 175.2 ps
       (at commit ee359c0).
     - ``udspine check macro`` in ``make test``, reports/macro_tt.md; in the
       clean-clone run of ``.ci/run`` on 2 cores at commit ee359c0 the step
       took 409 s and 664 transients, and the whole run 1512 s.
   * - F6
     - The zero-length table plus the arrival difference missed the 8-tap
       recovery by 20.7 ps, 16.8 ps of it because the table's 10% allowance
       is of the bare cell's delay (32 ps) where the macro's is of the
       macro-pin-to-output delay (47 ps at tap8).
     - high
     - Every delay of a macro step runs from the macro clock pin (the macro
       RESET_B pin for its pulse), so the allowance is of the
       macro-pin-to-output delay, and the estimate searches one bare
       dfrtp_1 on each tap that can bind, driven by that tap's modelled
       waveforms and judged by that rule. It starts from the zero-length
       constraint moved by the driver model's arrivals at the tap. On the
       8-tap pair at 0.1/0.1 ns the direct recovery is −96.7 ps (tap7
       binds), the estimate −100.2 ps, without the mutual capacitance
       −68.1 ps, and the present method −213.3 ps. The estimates of setup,
       hold and the CLK widths lie within 2.1 ps of the direct values
       (``udspine check macro`` at commit ee359c0).
     - tests/test_macro.py (a tap's delay from the macro clock pin just
       inside and just past 10% of its macro delay, 505 ps passing against a
       470 ps macro delay although 185 ps past a bare cell's 320 ps);
       tests/test_macro_figures.py (in decks and rules written apart from
       the project's, the written 8-tap recovery passes 0.1 ps past and
       fails 0.6 ps short, and the removal, CLK high width, D_FAR rising
       setup and D_NEAR rising hold each pass 1 ps past and fail 1 ps
       short; probes run outside the suite moved the recovery 1 ps and each
       other value 5 ps either way, and the test failed on each figure each
       way); ``udspine check macro``.
   * - K1
     - The clock spine couples into the RESET_B spine where one edge falls
       inside the other's ramp. At the 8-tap recovery boundary the RESET_B
       delay from the macro pin to tap8 is 233.9 ps in the row, 264.1 ps
       with CLK 1.4 ns later, and 239.8 ps with the mutual capacitors taken
       out. A ramp behind the tail's resistance cannot hold the charge that
       CLK couples in while buf_2's output swings, so a Miller factor from
       the two spines' relative timing (clamped at 0) left the tap's edge
       6.9 ps late and the coupling grounded 31.5 ps late.
     - high
     - Both driver cells' netlists run in one deck into their pi models,
       the mutual capacitance between the two far ends, which gives 229.3 ps
       at the boundary and 263.1 ps with CLK late. The estimate without the
       mutual capacitance grounds it, and is run for recovery and removal,
       the kinds whose two spines switch within each other's settling.
     - ``udspine check macro`` (8-tap recovery −96.7 ps direct against −100.2 ps estimated with the
       mutual capacitance and −68.1 ps without it, at commit ee359c0).
   * - K2
     - The RESET_B edge at the taps is faster at the removal boundary than
       in the model: 253.0 ps to tap8 in the row against 264.7 ps with
       RESET_B 1 ns after CLK, 230.9 ps with the mutual capacitors taken out
       against 239.6 ps before CLK. The tap cells load RESET_B less while
       they settle from the CLK edge, which no linear pin capacitance holds,
       and the modelled edge's 20% crossing comes 15 ps late.
     - medium
     - None in this change. The estimate is not gated; the regression is to
       correct its residual (plan:regression:lhs-fit), and the direct
       search's bracket takes each figure's measured error.
     - ``udspine check macro`` (8-tap removal 246.2 ps direct against 231.1 ps estimated, and the
       RESET_B low width 374.7 against 362.2 ps, at commit ee359c0).
   * - K3
     - An alter of a PWL with 500 points or more is refused by ngspice with
       ``alter: too many args.``, which the session did not read as an
       error, so the step ran on the wave before.
     - high
     - The session fails on that line. A modelled waveform keeps the fewest
       points that stay within 0.05% of the swing of it (Ramer, Douglas and
       Peucker), and more than 480 is an error.
     - tests/test_spice.py (500 points fail in ngspice, the line fails a
       step); tests/test_taps.py (a waveform kept within its tolerance, one
       needing more points refused).
   * - K4
     - The row family's setting (reltol 1e-4, trap, 40 ps, trtol 0.15) ran a
       64-tap macro transient in 60 s and a CLK high step with its capture
       pulse in 123 s, so the two 64-tap figures alone took 683 and 4216 s
       (``udspine check macro --jobs 6`` before commit f7e0e7d). Candidates of
       the row family at trtol 1 and 7 miss its 0.1% rule on the 8-tap
       crosstalk deck's slews (0.22% at trtol 1).
     - high
     - The macro row deck forms a family of its own, whose sample is the
       8-tap pair's recovery and removal bisected to 10 fs and every tap's
       delay of the 64-tap pair's recovery undisturbed and at −180 ps. It
       runs at reltol 1e-3, trap, 80 ps, trtol 0.15: 0.055 ps and 0.0044%
       from the reference in 71.8 s against 245.9 s at the row family's
       setting. The estimate's decks, tap.sp of the cell family and
       pair_drivers.sp of the driver family, are in neither family's sample,
       so their settings are not measured against a reference; the estimate
       is not gated.
     - ``udspine study settings --family macro`` at commit 885b814 with the
       wave-for-wave refactor of commit eb58e7b in the tree
       (reports/settings_macro_tt.md); tests/test_settings.py.
   * - K5
     - Sessions of one deck shared a run folder, so two workers running the
       drivers' deck overwrote each other's table of pin waveforms, and one
       run of ``udspine check macro`` ended on a missing file.
     - medium
     - A deck that writes a file runs in a session folder of its worker's
       own.
     - ``udspine check macro`` and ``udspine study macro`` on several
       workers.
   * - K6
     - A pulse search whose estimate passes walked down to the floor without
       a bound, so the 64-tap CLK high search walked 139 ps from an estimate
       of 537.7 ps to 399 ps and reported no miss.
     - medium
     - The direct search's walk down takes as many doublings as its walk
       up, and no fail inside them is an error naming the estimate.
     - tests/test_macro.py (a width far below its estimate is an error).
   * - K7
     - Two commands run in one tree at once that extract the same pair
       layout write into one Magic folder, and one run of
       ``udspine study macro`` beside ``udspine check macro`` ended on a
       missing ``flat.ext``.
     - low
     - None in this change. The commands of one tree must be run one at a
       time, as ``make test`` and ``make study`` run them.
     - None; an open weakness.

The study of ``udspine study macro --jobs 8 --no-cache`` at commit
b043c7c (reports/macro_study_tt.md) ran every figure of both pairs at
0.35/0.7 ns and of the 64-tap pair at 0.1/0.1 ns, 39 searches and 1686
transients in 1962 s on 8 workers. Its figures equal those of the runs at
commit 4fb8003 (6 workers, without the cache) and at commit bd57e08 (5
workers, with the cache). The table below gives the estimate's worst error per
kind over its points, against the direct search; these errors size the
direct search's bracket in CI (``data/estimate_errors_tt.csv``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - kind
     - 8 taps (ps)
     - 64 taps (ps)
   * - recovery
     - −3.0
     - +22.0
   * - removal
     - −11.8
     - −18.0
   * - min_pulse_width
     - 0.0
     - −41.8
   * - setup
     - +2.3
     - +29.8
   * - hold
     - −1.5
     - −27.8

Removal on the 64-tap pair binds in the middle of the row (tap31 at
0.1/0.1 ns, tap32 at 0.35/0.7 ns), as the candidate taps at the turning
points of the arrival difference allow. D_FAR's hold on the 64-tap pair is
+340.9 ps rising and +369.0 ps falling at 0.1/0.1 ns, where the zero-length
table gives −44.8 and −38.2 ps (case C1). At 0.35/0.7 ns every pulse width
of both pairs lies at the macro-pin floor, where the two ramps of the pin's
own transition meet (583.3 ps for CLK, 1166.7 ps for RESET_B).


10 Findings of the command-line repair
======================================

The project was run as a new user runs it, from a clean clone, with OpenSTA
and Yosys on the written libraries. The table below gives the review's G3
and the faults that this trial and a draw of ten single-site mutants of the
Python sources found, each with its fix and the test that covers it. The
library assembly left the command line for ``udspine/assembly.py``, and the
spine extraction, the playback models and the macro pairs that later stages
share left ``udspine/checks/`` for the stage modules ``udspine/spines.py``,
``udspine/playback.py`` and ``udspine/macro.py``, with the committed
libraries and reports unchanged.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - G3
     - The full library's comparison with the CI sample allowed 0.5 ps or
       1%. At recovery CLK 1.5 ns, RESET_B 0.01 ns the value is −445.4 ps
       (``lib/udspine_full_tt.lib``, written by
       ``udspine lib --corner tt --full`` at commit 880676047574), so a full
       library 4.45 ps stale passed, past the 3 ps class limit of recovery
       and removal.
     - medium
     - Constraints are compared within 0.5 ps absolute, and delays, slews
       and capacitances within 1%.
     - tests/test_full_library.py (recovery 0.6 ps off at that point of
       the built sample fails, 0.4 ps passes, either sign).
   * - U1
     - A hand edit of +50 ps at setup_rising rise_constraint (0.01, 0.01)
       of the full library passed ``udspine check full``, because the point
       was not on the fixed list, and ``signoff run
       signoff/udspine_full.toml``, which notes that it compares
       constraints only roughly (the sign-off run again on a scratch copy
       of commit 2c421e5 with the edit, 77.1 ps made 127.1 ps, ended
       ``SIGNOFF PASS``).
     - high
     - ``make signoff-full``, the last step of ``make lib-full``, writes
       the SHA-256 of the library judged beside its verdict, and
       ``udspine check full`` fails on any other file, naming
       ``make lib-full``. The fixed list gains the first grid point of
       every table kind. The sign-off's rough comparison is the tool's own,
       and this check stands in for it.
     - tests/test_full_library.py (the 50 ps edit fails the command, the
       committed library matches its report, a missing or garbled report
       fails); ``udspine check full`` in CI.
   * - U2
     - The CI sample has no setup, hold, removal or pulse-width tables, and
       OpenSTA given it reported flop-to-flop paths as unconstrained with
       no warning.
     - medium
     - The sample's header says that it is the CI sample, which tables it
       leaves out, and that ``lib/udspine_full_tt.lib`` is the library for
       timing analysis, as README section 1 does.
     - tests/test_assembly.py (the header names exactly the timing types
       that the full library holds and the sample does not).
   * - U3
     - ``--jobs 0`` ran one worker per core, and ``--jobs -1`` ended in a
       traceback from the process pool.
     - low
     - A count below 1 is refused in one line naming ``--jobs``.
     - tests/test_cli.py.
   * - U4
     - A Ctrl-C printed tracebacks from the command and from every pool
       worker, and ngspice, which on SIGINT stops its analysis and goes on
       reading commands, could hand a cut-short transient's measures to the
       cache.
     - medium
     - Workers ignore SIGINT and ngspice runs in a session of its own. The
       command stops its workers, keeps the cache entries already finished
       and ends with one line that counts them and exit status 130. A
       Ctrl-C while the modules load ends in one line as well. Sent by hand
       at commit 91aa43d 0.1 to 0.8 s after the start, it did; sent at
       0.05 s, while Python itself starts, it still gave a traceback.
     - tests/test_interrupt.py (a stand-in ngspice, pooled and inline: exit
       130, one line, every entry readable, no stand-in left and none
       reached by the interrupt).
   * - U5
     - A short row or a non-number in a table was reported in numpy's words
       ("inhomogeneous shape", "could not be read to its end").
     - low
     - Tables are read row by row, and a fault is named with the library,
       cell, pin, timing type, table and row; ``udspine check full`` adds
       ``make lib-full``.
     - tests/test_liberty.py; tests/test_full_library.py.
   * - U6
     - ``udspine lib --cells`` with fewer cells wrote over
       ``build/lib/CORNER/udspine_cells_CORNER.lib``, which later stages
       and the sign-off read.
     - medium
     - A set of cells other than the sample's is written under
       ``build/lib/CORNER/cells/`` with its report, outside the sign-off's
       pattern.
     - tests/test_assembly.py; tests/test_interrupt.py (a whole buf_2
       library through the stand-in).
   * - U7
     - ``udspine spine --miller -1`` wrote a ladder with negative coupling,
       and with ``--neighbours`` it ended on a negative capacitor at a via.
     - low
     - The command refuses a negative factor naming ``--miller``, and the
       hand model refuses one of its own.
     - tests/test_cli.py (with and without neighbours).
   * - U8
     - Progress off a terminal was written as carriage-return updates,
       which fill the CI logs.
     - low
     - Off a terminal each finished table, spine or setting is one line.
     - tests/test_spice.py; tests/test_interrupt.py.
   * - U9
     - The mutant of checks/settings.py that opens the cell sample's
       recovery and removal benches on the cache survived the suite. The
       study would then time cache reads and choose the cheapest setting
       on them.
     - medium
     - Each timed sample runs in a context that refuses a session on the
       cache.
     - tests/test_settings.py (each family's first step reaches ngspice
       without the cache); the fault ``settings_cached_sample`` of
       ``signoff run signoff/udspine.toml``.
