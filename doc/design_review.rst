Design review
=============

Before any design work the Elvane plan was given, together with the requirements, to
reviewers who had no part in it. Their task was to break it. They worked concrete cases
through the plan at the worst corner with real loads, recomputed its budgets, and
reported only faults they could show, each with its failing case. Findings that two
reviewers made are merged into one row. The plan was then fixed, and no limit of the
specification was eased to do so.

Each row gives the failing case, its severity, the fix (or the reason for none) and the
test or run that covers it. The parts are built in the order of Elvane architecture,
section Order of work, and only step 1 (the skeleton and elvane_secprot) is under way.
A row whose part is not built yet names the step that brings its test, and the finding
stays on the pending list until that test runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 32 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - With a plain 100 ns RC timer the clamp gate falls about 70 ns into the HBM-like
       pulse, while two thirds of its charge is still to come. VDD then climbs to about
       7 V near 0.6 us (reviewers' decks, lv and hv devices, tt and ss). No single time
       constant serves both the 1 us ramp (it must stay under 0.3 us) and the pulse (it
       must exceed 1 us). Elvane architecture, section The central five.
     - A hold stage takes the place of the SCR's own latching. While GATE is high a
       feedback device keeps the timer node low, and a second, slower timer releases it
       after at least 1 us. The HBM bench runs for 2 us and reports the highest VDD over
       the whole run.
     - rcclamp.hbm_vdd_peak_v at both CI corners. Step 4, pending.
   * - DR2
     - high
     - The study's error rows had only a maximum, but the error of a series R and C is
       always negative (-0.017% at 10 MHz, -90% at 2.5 GHz for every dantenna size,
       because the model's rs times Cj is 205 ps). A row could then be met only by being
       negative, which signoff fails. The rows also ran at the slow corner, where Cj at
       125 C is about 10% above the 27 C card values that the formula uses. Elvane
       architecture, section The ESD capacitance study.
     - The rows are judged on both sides (-5 to 5), on the typical corner only, with the
       reason written. The 2.5 GHz rows stay binding and are on the pending list with
       the model's series resistance as the cause.
     - esd_study rows, and a unit test of the S-to-Y conversion against the analytic
       series RC. Step 5, pending.
   * - DR3
     - medium
     - Below a VDD of about 0.45 V both inverter devices are subthreshold while 0.54 pF
       of clamp gate-drain capacitance pushes 0.65 uA into GATE. GATE rose to 0.175 V and
       the clamp drew 6.9 uA at tt 27 C (62 uA at 125 C). The bench as planned also read
       the replica only at the instant of the gate peak, which misses the top of the
       ramp. Elvane architecture, section The central five.
     - The inverter's NMOS is sized to sink the gate-drain current at VDD = 0.3 V. The
       replica is driven continuously from v(GATE) and v(VDD), and the bench prints its
       largest current over the ramp and 1 us after it.
     - rcclamp.ramp_leak_ua, and a unit test of the replica readout against a hand
       calculation. Step 4, pending.
   * - DR4
     - medium
     - The ramp row was binding only at tt 27 C and ss 125 C, the two least leaky of the
       hot cases. A 1.5 mm lv clamp leaks about 5 uA at 125 C on the typical corner,
       which the requirement that the lane works hot rules out. Elvane architecture,
       section Specification rows.
     - The ramp row is binding at 27 C and 125 C at both CI corners, which makes the
       clamp device an sg13_hv_nmos.
     - rcclamp.ramp_leak_ua at its temperatures. Step 4, pending.
   * - DR5
     - medium
     - The clamp was sized at the typical corner. At ss 125 C a 6 mm hv NMOS carries only
       0.75 to 0.9 A at 2.0 V, and a 1.5 mm lv NMOS reaches 1.95 V with no wire
       resistance at all, while one square of Metal1 costs 0.14 V at 1.3 A. Elvane
       architecture, section The central five.
     - The clamp is sized at ss 125 C on an extraction that includes wire resistance
       (about 10 mm of hv width), and its supplies come down from Metal5 on wide metal.
     - The rcclamp HBM bench at the slow corner on its rc extraction. Step 4, pending.
   * - DR6
     - medium
     - At ss -40 C the buffer's tail node was estimated at 0.20 V and a latch with a
       stacked clock pair at 0.14 V. A minimum-length tail copying a reference at 0.5 V
       then loses about 25% of its current to DIBL, which breaks the 270 mV swing
       floor. The bias current row had about 5% of room once the resistor corner was
       counted. Elvane architecture, section Process and operating conditions.
     - Tails use L = 0.5 um, the bias reference is a replica of the tail at the tail's
       own drain voltage, and the bias current row allows 160 to 240 uA for the
       reference resistor's corner. The source followers added here for two-level cells
       are withdrawn by R2-1.
     - cmlbuf_2.swing_mv in signoff's run at both CI corners and -40, 27 and 125 C
       (lowest 299.1 mV, at tt 125 C), and cmlbuf_2.vtail_v in the buffer's measured
       table (0.25 V at ss -40 C). bias.itail_ua 179 to 210 uA in signoff's run.
       For the latch (step 3): cmllat_swing and cmllat_swing_top in signoff's run at
       both CI corners and -40, 27 and 125 C (282.8 to 319.0 mV), and cmllat_2.vtail_v
       in the latch's measured table (0.220 V at ss -40 C, 0.207 V at res_bcs).
   * - DR7
     - medium
     - The slice drew NWell from the middle line and stopped it at the side edges. Kit
       cells start NWell at y = 1.595 to 1.75 um and overhang the edge by 0.24 um, and
       their pSD overhangs by 0.07 um. An N+ region drawn clean to the slice outline
       breaks NW.d beside sg13g2_inv_1 (0.17 um against 0.31 um), and an rppd near the
       edge breaks EXTB.c. Elvane architecture, section The slice.
     - NWell runs from y = 1.75 um with the kit's 0.24 um overhang, N+ Activ and
       EXTBlock keep out of the side edges, and abutment is judged against
       sg13g2_inv_1 and sg13g2_dlhq_1 as well.
     - signoff's abutment check of elvane_bias and elvane_cmlbuf_2 with its default
       kit cells and sg13g2_inv_1 and sg13g2_dlhq_1 (``library.abuts``), in every pair
       and flip, which passes. Done in step 2.
   * - DR8
     - medium
     - The measured tables were to come from benches that only ``signoff run``
       executes, after the views are written, so the committed tables could not be
       rebuilt before the run that compares them. Elvane architecture, section Views
       and where they come from.
     - The tables come from the project's own characteriser in ``make views``, on the
       netlist that ``signoff extract`` writes. signoff's specification rows measure
       the same figures again with their own benches.
     - signoff's check of committed views against rebuilt ones, for the tables of
       elvane_secprot, elvane_bias and elvane_cmlbuf_2, which passes. Done in step 2.

Two watch items came without a failing case. A lane bench that carried the clamp's
extracted fingers would take 5 to 15 minutes a corner, so the lane bench leaves the
clamp out, and the clamp's own benches cover it. The rise-plus-fall energy of a
constant-current CML cell is close to zero, so signoff's energy comparison compares two
small numbers. If it fails on that, the row goes on the pending list with both measured
values, and no comparison is switched off.

Second review
-------------

A second review read the fixed plan and the specification and found the two cases
below on paper. Each was then run as the shortest ngspice deck that shows it, with the
kit's models, one thread per run. The decks are kept under ``tests/cases/review``, and
every figure here names the deck that produced it. The logs of these runs are not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 32 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - The plan gave every two-level cell (latch, AND, XOR, mux, divider) source
       followers that shift its lower-level inputs down by about 0.2 V to restore tail
       headroom. Lowering the clock gate lowers the node that the tail hangs from, so it
       takes headroom away. In r2_1_latch_headroom.cir (ss, 1.08 V, -40 C, D and CLK
       high) an ideal 0.2 V shift drops the latch tail from 0.202 V to 0.109 V and its
       current from 200 to 155 uA (swing 231 mV), and a real NMOS follower drops 0.73 V
       and leaves the latch with 0.02 uA. Widening one tail on the shared VBN raises its
       current to 340 uA and lowers its tail to 0.128 V. The case's figure of 0.14 V
       for the unshifted tail is pessimistic, as the simulated worst is 0.173 V. Elvane
       architecture, section Process and operating conditions.
     - The followers are removed, and the lower-level inputs take the CML level
       unshifted. The suggested fix (replica held at 0.14 V, wide tails, wider pairs)
       was run and fails, because every tail that sits above the replica's drain runs
       hot. A replica held at a fixed 0.20 V, the plan's figure, fails the same way at
       the typical corner. The bias replica is therefore a stack of a data device and a clock
       device, gates at VDD, over the replica tail, so that its drain follows the
       stacked tails. Tails stay at L = 0.5 um and W = 8 um, and pairs at 4 um.
       The latch bench runs at ss -40 C before elvane_bias is frozen.
     - r2_1_latch_headroom.cir, r2_1_fix_corners_ss.cir and r2_1_fix_corners_tt.cir
       (results below). elvane_bias has the stacked replica, and the buffer's swing row
       and bias.itail_ua hold at both CI corners and three temperatures (step 2). The
       decision runs put a two-level stack on this bias at 262 to 314 mV with 8 um pairs.
       The latch takes CLK unshifted (step 3). Its swing rows hold at both CI corners and
       three temperatures in signoff's run, and at ss -40 C its tail node at the data
       crossing is 0.220 V while the tail keeps 96.9% of its settled current
       (cmllat_tail_share in signoff's run, and the latch's measured table).
   * - R2-2
     - high
     - The HBM bench puts 100 pF of rail capacitance beside the clamp, and the lane
       contains no such capacitance. Until the clamp conducts, the pulse charges
       whatever sits on the rail. In r2_2_hbm_rail_charge.cir a bare 100 pF reaches
       2.0 V 1.754 ns into the pulse and a bare 20 pF after 0.784 ns, equal to the
       case's formula to four digits. A 10 mm sg13_hv_nmos by itself adds only 3.4 to
       4.5 pF with its gate low and 8.5 to 9.4 pF with its gate on VDD below threshold
       (r2_2_clamp_capacitance.cir, tt 27 C), so the lane may hold well under 20 pF.
       A clamp whose inverter is fast enough for the bench can then be too slow in the
       lane. Elvane architecture, sections Specification rows and The lane macro.
     - Each HBM row runs twice at each corner, once with 100 pF beside the cell and
       once with nothing beside the extracted clamp, which is the only capacitance the
       lane guarantees. rcclamp.hbm_vdd_peak_v reports the higher peak and
       rcclamp.hbm_share_pct the lower share of the two runs. The lane gets no
       decoupling cell.
     - r2_2_hbm_rail_charge.cir and r2_2_clamp_capacitance.cir. Later both HBM runs of
       the rcclamp rows at both CI corners. Step 4, pending.

The R2-1 runs use ideal 1.5 kohm loads, so the swing follows the tail current and the
steering of the pair, and ideal 200 uA for the replica. Currents are compared with an
ideal 200 uA tail. The data crossing (D and D_N both at VDD - 0.15 V) is the worst
headroom state, and the clock crossing is where the shifted clock loses most.

.. list-table:: R2-1 at ss, 1.08 V, -40 C (r2_1_latch_headroom.cir)
   :header-rows: 1
   :widths: 34 14 12 16 12 12

   * - Latch variant
     - Data pair source (V)
     - Tail (V)
     - Tail current (uA)
     - Change
     - Swing (mV)
   * - Plan, clock unshifted, D and CLK high
     - 0.289
     - 0.202
     - 200.4
     - +0.2%
     - 295
   * - Plan, clock unshifted, data crossing
     - 0.237
     - 0.173
     - 192.1
     - -3.9%
     -
   * - Clock lowered by an ideal 0.2 V, D and CLK high
     - 0.313
     - 0.109
     - 155.1
     - -22.4%
     - 231
   * - Clock lowered by an ideal 0.2 V, clock crossing
     - 0.398
     - 0.070
     - 114.3
     - -42.9%
     - 164
   * - Clock through NMOS followers (2 um, 50 uA), D and CLK high
     - 0.661
     - 0.000
     - 0.02
     - -100%
     - 0
   * - Latch tail twice as wide on the plan's VBN, D and CLK high
     - 0.229
     - 0.128
     - 340.1
     - +70%
     - 475
   * - Suggested fix (replica at 0.14 V, 32 um tail, 8 um pairs), D and CLK high
     - 0.355
     - 0.285
     - 225.7
     - +12.8%
     - 337

.. list-table:: R2-1 bias over temperature, -40, 27 and 125 C, three input states (r2_1_fix_corners_ss.cir at 1.08 V, r2_1_fix_corners_tt.cir at 1.20 V)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Bias and cell
     - ss current (uA)
     - ss swing (mV)
     - tt current (uA)
     - tt swing (mV)
   * - Replica at a fixed 0.20 V, latch
     - 192 to 217
     - 295 to 314
     - 216 to 252
     - 317 to 361
   * - Suggested fix, latch with 8 um pairs
     - 219 to 246
     - 332 to 363
     - 240 to 263
     - 364 to 386
   * - Suggested fix, latch with 4 um pairs
     - 206 to 231
     - 310 to 334
     - 229 to 252
     - 336 to 361
   * - Stacked replica, latch
     - 192 to 204
     - 283 to 296
     - 198 to 201
     - 276 to 297
   * - Stacked replica, buffer
     - 205 to 224
     - 295 to 309
     - 202 to 207
     - 275 to 298

With the stacked replica every current is within the bias row's 160 to 240 uA and every
swing within the specification's 270 to 330 mV. The margin is thin at tt 125 C (275 mV
for the buffer), where a 4 um pair driven with 300 mV no longer steers all of its tail
current. These runs do not cover the resistor corner, the ff corner or the cells'
speed, which the cell benches of steps 2 and 3 measure.

Review of the changed plan
--------------------------

The changes to the plan (R2-1, R2-2 and the side keep-out for EXTBlock) were given, with
the requirements only, to a fresh reviewer who worked concrete cases through them with
ngspice on the kit's models. Its decks and scripts are kept under
``tests/cases/review/plan`` (their README names the deck behind each finding), and the
figures below come from those runs. Where a fix is a rule for
a cell that is not built yet, the rule is in Changes to the plan and the case is on the
pending list until the cell's bench runs it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 32 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - With the stacked replica, ideal 1.5 kohm loads and an ideal 300 mV drive, the
       XOR and the 2:1 mux swing 203 to 253 mV at tt and 210 to 260 mV at ss over -40
       to 125 C, below the 270 mV floor, while the latch in the same deck holds 276 to
       295 mV. The current that the lower pair fails to steer reaches the opposite
       output. Pairs of 8 um give 264 mV at tt 125 C, and 16 um give 333 mV at ss
       125 C with the tail at 237 uA.
     - Every two-level cell is sized from its own bench, on both levels, and not from
       the latch's. If no sizing holds 270 to 330 mV on the shared current bias, the
       bias regulates swing instead of current, through a replica half-circuit with its
       own load. The choice is made in step 2, before elvane_bias is frozen, on the
       latch, XOR and mux benches.
     - The choice was made in step 2 (``tests/cases/bias_decision/decide.py``, the page of
       elvane_bias). elvane_bias regulates the swing of a replica half-circuit with its
       own load, which in DC equals a current bias referenced to the loads' rppd, and
       cannot see steering. Pairs are widened instead. A two-level stack holds 280 to
       319 mV with 12 um pairs over tt, ss, three resistor corners and three temperatures,
       and falls to 262 mV with 8 um at ss, res_bcs, 125 C. Swing rows of cmlxor2_2,
       cmlmux2_2 and cmland2_2 at both CI corners, steps 3 and 7, pending.
   * - P2
     - high
     - A cell driven by another cell gets less than 300 mV. A chain of four buffers with
       rppd loads settles at 257 mV at tt 125 C, and from that chain the latch gives
       266 mV and the XOR 170 mV.
     - Every CML bench drives the cell under test through an elvane_cmlbuf_2, so that
       its input is the settled swing of a real chain, and the sizing rules of R2-1 and
       P1 use those runs.
     - benches/cmlbuf_2.sp drives the cell under test through an elvane_cmlbuf_2, and the
       decision runs drive the buffer and the stack through chains of buffers. The
       latch, XOR, mux and AND benches of steps 3 and 7, pending.
   * - P3
     - high
     - The rppd spans 1349 to 1669 ohm over res_bcs and res_wcs and -40 to 125 C
       (-10.1% to +11.2%). With a fixed 200 uA the buffer chain swings 202 mV at tt,
       res_bcs, 125 C and 350 to 356 mV at ss, res_wcs. With an rppd reference the tail
       reaches 253 uA at ss, res_bcs, 125 C, above the 240 uA bias row.
     - The reference resistor is an rppd of the loads' type, as the architecture has it,
       so that the swing tracks the loads. The buffer and bias benches add res_bcs to the
       resistor corners they run, and the excess tail current at res_bcs is taken out in
       step 2 (longer tails or a replica for single-level cells). No limit moves.
     - The measured tables of elvane_cmlbuf_2 and elvane_bias run res_bcs beside each
       CI corner. On the extracted netlists the buffer's tail reaches 237 uA (tt,
       res_bcs, -40 C) and its swing 294 to 317 mV at res_bcs, and the bias tail 231 uA.
       The tail follows R_X, as the swing must stay put, so the margin at res_bcs is
       3 uA. signoff's own rows run only the two CI corners. Done in step 2.
   * - P4
     - medium
     - The 95% rule was checked at an ideal 0.93 V data crossing. A real driver's
       crossing sits lower, and at ss -40 C res_wcs the latch tail then gives 94.1% of
       the replica current (94.3% at 27 C, 96.0% at res_typ).
     - The rule is checked at the crossing that a driving elvane_cmlbuf_2 produces, at the
       resistor corners, and margin comes from a wider tail with the replica widened to
       match.
     - The latch bench drives D and CLK through elvane_cmlbuf_2 drivers and prints the
       tail current at the data crossing as a share of the settled transparent current,
       whose stack is the replica's. signoff judges it at 95% or more in the row
       cmllat_tail_share at both CI corners and -40, 27 and 125 C. At ss -40 C it is
       96.9% at res_wcs and, in the measured table, 96.3% at res_bcs (step 3). The
       margin came from the latch's wider clock pair, not from a wider tail, so the
       replica was left as it is.
   * - P5
     - low
     - In the run with nothing beside the clamp every amp of the pulse enters the block,
       so a share measured at the block's pin reads 100%. The kit's sg13g2_IOPadVdd also
       holds an RC clamp between vdd and iovss, which would bound VDD in a lane fed
       through it.
     - rcclamp.hbm_share_pct is measured at the drain of the wide NMOS. The HBM bench
       models the Elvane clamp alone, and the clamp's page says that a lane fed through
       sg13g2_IOPadVdd has the kit's clamp in parallel, which the bench leaves out.
     - rcclamp HBM rows. Step 4, pending.
   * - P6
     - low
     - Every kit cell draws pSD 0.18 um past its VSS edge, so EXTBlock must stay 0.49 um
       from a VSS edge that a flipped row of kit cells (fill cells among them) shares.
       The slice set no keep-out there.
     - The slice keeps EXTBlock 0.49 um above the VSS edge and 0.13 um below the VDD edge,
       from the kit's largest pSD reach over each edge plus EXTB.c.
     - tests/test_slice.py places every kit cell as a flipped row above and below the
       slice, and a case 0.01 um past each figure. Done in step 1.

The same review found sound: the decks of R2-1 and R2-2 give the figures of Changes to the
plan again, the 0.61 um side figure equals EXTB.c plus the largest side overhang with no
margin, and the tail keeps 95% of the replica current when data and clock cross together
(the divider's case). It did not check the bias amplifier's start-up and stability, which
the plan does not yet specify, nor speed, parasitics or the clamp's transient.

Review of the bias cell and pair width
--------------------------------------

The bias decision of step 2 changed the plan (Changes to the plan, section Bias cell and
pair width). The change, with the requirements and the two schematics, was given to a
fresh reviewer, who worked cases through it with ngspice on the kit's models. Its scripts
are under ``tests/cases/review/bias`` (their README names the script behind each finding),
and it assumed the kit's own mismatch libraries. The reviewer saw the schematics before
they gained their finger counts. After the fixes the same scripts were run again on the
schematics as they now stand, with the replica tail and the buffer as drawn, and those
figures are given as "now".

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 32 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - The buffer's tail was drawn in ten fingers of 0.8 um and the replica's tail as one
       finger of 8 um. The kit's model gives the narrow fingers less current, so the
       buffer tails got 0.69 to 0.85 of the replica current and swung 202 to 235 mV at
       all 18 corners (b1_tail_fingers.py).
     - Every tail on VBN, the replica's and the unit tail of the bias bench are drawn
       alike, as 8 um by 0.5 um in ten fingers, and the schematics give the finger count
       of every device.
     - bias.itail_ua and cmlbuf_2.swing_mv in signoff's run, the decision runs, which
       draw every device in fingers of 0.8 um. Done in step 2.
   * - B2
     - high
     - The reference amplifier drives G1 down to 0.41 V from an input pair whose source
       sits at 0.22 V, so at ss, res_bcs, 125 C its devices are up to 90 mV into triode and
       R misses VREF by 14 to 19 mV. Above 0.62 V the error runs away. The VREF that holds
       both the swing and the tail limits at all 18 corners was 0.600 to 0.605 V
       (b2_vref_range.py).
     - Partly fixed. The wider OTA loads of B3 lift the swing, and the window is now
       0.565 to 0.605 V. R still misses VREF by 12 to 16 mV at ss and 125 C, because the
       amplifier keeps its plain NMOS pair. A folded or symmetrical stage with a compensated
       output is the fix, and a symmetrical OTA run at a few uA was tried and made the loop
       unstable. The upper end of the window is set by the tail reaching 240 uA at tt,
       res_bcs, -40 C, which no amplifier changes.
     - Open, on the pending list. Every bench drives VREF from an ideal 0.60 V.
   * - B3
     - medium
     - The OTA's input pair sat in triode at every corner, its loop gain was 10 to 35 dB,
       X strayed up to 21 mV from T, and the buffer swung 272 mV at ss, res_bcs, 125 C
       (b3_ota_error.py).
     - The OTA's PMOS loads and mirrors grow from 2 um by 1 um to 8 um by 1 um, and VBN's
       capacitor from 4 um by 4 um to 8 um by 4 um to keep that loop stable. Now the input
       pair keeps 22 to 137 mV of margin, the loop gain is 28 to 39 dB, X stays within
       2.7 mV of T, and the chain's swing is 293 to 322 mV.
     - b3_ota_error.py on the schematic, the decision runs and the buffer's swing row.
   * - B4
     - high
     - With the kit's mismatch models the swing spreads by 15 to 29 mV (one sigma), and 17
       to 56 of 100 samples fall outside 270 to 330 mV. At tt, res_bcs, -40 C, 30 of 100
       tails exceed 240 uA. The OTA is the largest share (26 mV), then the reference path
       (8 mV), the replica (3.5 mV) and the buffers (4 mV) (b4_mismatch.py).
     - Partly fixed. With the wider OTA loads of B3 the spread is 14 to 17 mV, and 3 to 21
       of 100 samples fall outside 270 to 330 mV. Larger input pairs, rppd units and
       mirrors, laid out in common centroid, are still to come. The specification has no
       mismatch row, so signoff does not judge this.
     - Open, on the pending list. b4_mismatch.py is the test.
   * - B5
     - medium
     - The reference loop (amplifier, MPF, R) had no compensation. Its phase margin was
       33 to 35 degrees at -40 C, and 14 to 17 degrees with 50 fF of wiring on R
       (b5_loop_stability.py).
     - The PMOS capacitor XCG (8 um by 4 um, 32 um2 of gate) from G1 to VDD. Now the
       reference loop keeps 50 to 75 degrees with 50 fF on R, and the replica loop 48 to
       73 degrees with one buffer on VBN.
     - b5_loop_stability.py on the schematic, and overshoot_pct in the bias bench.
   * - B6
     - low
     - The drop across R_T is 300 to 320 mV, not VREF/2, because MNM's drain sits 0.3 V
       above MND's. Buffer tails run 2 to 4% above the replica, because their tail node
       sits 70 mV higher. The tail current spans -14.5% to +12.2% around 211 uA, not
       -10% to +11% around 200 uA (b6_plan_figures.py).
     - The plan's figures are restated (Changes to the plan, and the cell's page). Now the
       drop across R_T is 296 to 317 mV. A cascode would need two gate-source voltages of
       headroom that ss at -40 C does not have, and 2 um long mirrors, tried in the
       schematic, still left 2 to 4%.
     - Open, on the pending list. b6_plan_figures.py.

The reviewer found sound: start-up from zero, after supply dips, with VREF late or
following VDD and from forced states, in 180 runs with 1 and 30 buffers on VBN (at most
1.05 us after the start of a 1 us ramp); the replica loop's phase margin; a latch tail on
the same VBN within 0.25% of the replica current; VBN disturbed by at most 4.5 mV when 30
buffers switch together. It did not check the extracted layout, the VBN track's
resistance, swing at speed, supply rejection or noise, or the two-level cells of step 7.

Review of the Liberty and routed-block change
---------------------------------------------

The change that gives the CML library its Liberty and adds the first routed block
(Changes to the plan, section Liberty of the CML library and the first routed block) was
given, with the requirements and the plan, to a fresh reviewer. It wrote Liberty files to
the change's rules, read them in OpenSTA and Yosys, simulated the standing currents and
the supply energy of an edge, and placed and routed a two-row block in OpenROAD. Its decks
and scripts are under ``tests/cases/review/liberty``. The Liberty work of step 2 ran at the
same time as this review, not after it. The fixes below were made once the findings came
in.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 32 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - high
     - With an elvane_bias at the start of every CML row, a 160 um row keeps 55 sites
       beside it, and a latch needs at least 86 (118 with 12 um pairs), so the latch and
       the divider cannot be placed in the lane. A lane of about eleven CML rows would also
       draw 6.4 mA and spend 5,500 um2 on bias cells, each of which draws 578 uA against a
       buffer's 213 uA (row_budget.py, standing_typ.sp).
     - One elvane_bias for each lane. The tiler draws a VBN spine on Metal4 as special
       wiring, with a Via3 onto the VBN track of each row that it crosses, and checks that
       every CML run starts at the bias, abuts another run or lies under the spine.
     - The routed block, whose second row is fed only through the spine, in signoff's
       routed check (lvs and drc), and the tiler's tests.
   * - L2
     - high
     - In the kit's technology LEF Metal5 is a horizontal layer, so OpenROAD's power-grid
       tool lays Metal5 stripes parallel to the rails and never crosses them
       (stripes_Metal5.tcl stopped with PDN-0185). Stripes laid on the rails left
       channels that it could not repair and added no via.
     - The block's script turns Metal5 vertical for the power grid alone and back
       before routing, so that the stripes cross every rail with a via stack. Metal4
       stripes, which the reviewer ran clean (stripes_Metal4.tcl), stay the alternative.
     - ``make block`` and signoff's routed drc.
   * - L3
     - high
     - The two-row chain did not route clean. After the detailed router's last round
       four Metal2 shorts remained at the buffers' outputs and one spacing fault at the
       bias cell's VREF (route_full.tcl, five faults, also with the LEF's own track
       pitch). The output pins of elvane_cmlbuf_2 were 0.2 um stubs under the VBN track,
       between A_N and the drain strap, so no Via2 fitted, and the rest of the output's
       Metal2 was obstruction. The block's first build stopped the same way.
     - Each output has a second pin shape on its load head above the bias track, where
       a Via2 fits. The block then routes with no violation. VREF was reachable once the
       buffers' pins were, and its fault did not come back.
     - ``make block``, which fails when the detailed router leaves a violation, and
       signoff's routed check. The cell's test of its pins in ``tests/test_row.py``.

Watch items without a failing case:

- The thresholds, the energy and the leakage as the change defines them agree with what
  signoff's arcs check measures. The supply energy of an edge beyond the standing current
  is -0.18 to -0.09 fJ at 2 to 40 fF, so the internal energy is 6% from -C_load x VDD^2
  at 2 fF. OpenSTA's internal power plus its switching power came to zero, with no
  double count from arcs of both input pins.
- The fixture's supply for elvane_bias must follow VDD, so it is written as ``{vdd}``.
- signoff does not compare VBN's capacitance, because VBN is open in its configuration.
  The characteriser's VBN figure is checked only by the project.
- In the lane a kit inverter drives the mux's select pair at full swing, outside the CML
  levels at which the select arcs will be characterised (step 7).
- The bias cell's Metal2 obstruction comes within 0.06 um of its VDD rail between
  x = 81.8 and 112.4 um, where a power stripe would lose its via stack. The block's stripes
  stand clear of it.

Findings while building the latch
---------------------------------

These came from the latch's own runs in step 3, not from a review. The sizing runs are
in ``tests/cases/review/latch`` (its README names the deck and the variants).

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 32 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - With every pair 8 um (the replica's stack, and the first schematic), the latch lost
       its stored value at 125 C when D moved against it while CLK was low. The clock
       pair's on device has only 60 to 90 mV across it, so the tail node sits just
       below HOLD, which lies one hold-pair VGS below the high output. The off clock
       device (gate at VDD - 0.3 V) then conducts, and its current steers through the
       track pair as D says. Held swing 78 mV at tt 125 C and -289 mV (lost) at
       res_bcs, on the schematic (sizes.py, variant A).
     - The hold pair is 16 um and the clock pair 12 um (variant J). The held swing is
       283 mV at tt 125 C and 274 mV at res_bcs on the schematic, and the extraction
       gives the same. A wider track pair does not help, and a wider clock pair alone
       makes it worse.
     - cmllat_swing, whose figure is the least swing over the transparent state, the held
       state and the held state with D moved against it, in signoff's run at both CI
       corners and three temperatures. The latch's measured table holds res_bcs.
   * - S2
     - high
     - The latch is slow. CLK to Q is 137 to 156 ps and D to Q 89 to 101 ps on the
       extraction at the CI corners, and a divide-by-two of two latches toggles only up
       to 0.87 to 1.06 GHz (measured table). The outputs carry the 16 um hold pair's gates,
       about 20 fF of wiring each and the next cell's input through 1.5 kohm. A flip-flop
       of two latches at the lane's 2.5 GHz clock and the divider's 2.5 GHz row are not
       reachable with this cell.
     - Partly fixed. The latch is redrawn two rows high with a 12.8 um hold pair and an
       unequal clock pair (Changes to the plan, section Two-row CML cells, a faster latch
       and the divider's figure). On its extraction at ss 1.08 V 125 C CLK to Q at the
       worse single output is 150 ps (165 ps landed) and the divider of two latches, judged
       as the specification defines it, reaches 2.54 GHz (2.35 GHz landed), short of the
       2.9 GHz that the lane's flip-flop and the divider's row want with margin. The hold
       pair's width is set by S1 at tt res_bcs 125 C, and each output still carries about
       13 fF of wiring, about half of it the drains' coupling to their own sources.
     - ``tests/cases/review/latch/speed.py`` (the variants and the drawn cell), the
       latch's measured table; ``plan:review:S2`` stays in the pending list with these
       figures.
   * - S3
     - medium
     - The locked swing row takes one figure, and the latch's least swing is not its
       largest: at tt -40 C the transparent swing is 319 mV against a least of 314 mV,
       close to the 330 mV ceiling. A single least-swing figure cannot see the ceiling.
     - The bench also prints swing_max_mv, and the implementation's configuration adds
       the row cmllat_swing_top (270 to 330 mV) beside the locked row.
     - cmllat_swing_top in signoff's run.
   * - S4
     - medium
     - In the routed block the latch's Q_N reached its block pin through a Via2 alone,
       and the 0.2 um by 0.52 um pin shape broke Metal2's least area (0.144 um2) in
       signoff's routed drc. The two-row block had passed only because the router
       happened to add wire on its pins.
     - The tiler draws each block pin long enough to hold Mn.d by itself (0.72 um at
       0.2 um), and refuses a margin too small for it.
     - ``tests/test_tiler.py`` (the least length, a margin 0.01 um short, and every pin
       of the lane), and signoff's routed drc.


Review of the two-row cells and the faster latch
------------------------------------------------

The change for two-row CML cells, the redrawn latch and the divider's figure (Changes to the
plan, section Two-row CML cells, a faster latch and the divider's figure) was given, with the
requirements and the plan only, to a fresh reviewer before the latch was drawn. It worked cases
on the landed netlists, on a schematic of the planned sizes and on an early extraction of the
two-row latch. Its decks and scripts are under ``tests/cases/review/twocell``, and their README
names the one behind each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 32 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - The drawn two-row latch carries 15.4 and 16.5 fF of wiring on its outputs, not the
       8 fF that the plan assumed, and its divider gives 2.44 GHz at ss 1.08 V 125 C
       (``procedure.py``), short of the binding 2.5 GHz and of the 2.875 GHz that the
       sizing rule asks. The planned sizes with 8 fF give 2.72 GHz.
     - Partly fixed. The outputs' runs were redrawn away from their sources and the
       Metal3 straps taken out of the upper band, for 12.3 fF on each output, and the
       divider reaches 2.54 GHz on the extraction. The rest is finding S2, which stays open.
     - ``tests/cases/review/latch/speed.py`` on the drawn extraction, the measured table,
       ``plan:review:S2``.
   * - T2
     - high
     - A DC operating point with the clock stopped reads 0 mV between Q and Q_N at both
       CI corners, with or without nodesets: ngspice lands on the metastable point. With a
       zero floor the search climbs to where four samples alternate and sixteen do not, and
       every confirmation fails (``run_floor.py``).
     - The divider's level comes from a run with the clock stopped started from the deck's
       .ic, whose settled nodes become nodesets of the operating point. A level under 0.1 V
       is an error, and so is a run that does not start near it.
     - ``tests/test_divider.py`` (the level just clear of 0.1 V and just under it, either
       sign, and a stand-in latch that never holds, which must fail).
   * - T3
     - medium
     - A sample taken at the largest magnitude between two closings of the second latch
       holds the old and the new level for half a span each, so at low clock rates its sign
       hangs on a millivolt: the drawn latch divides at 0.25 GHz, and every sample reads
       +294 mV (``run_low_sweep.py``).
     - The sample is the output where the clock at the latches falls, where the second
       latch opens and has held its value for half a period.
     - ``tests/test_divider.py`` (samples at the interpolated crossings, not at the
       output's largest values) and the search on the schematics against long runs whose
       crossings numpy counts.
   * - T4
     - medium
     - Two periods of settling are too few near the toggle rate: the first judged sample of
       the drawn latch at 2.50 GHz is -121 mV, and its settled samples at least 151 mV
       (``run_settling.py``). Runs counted in periods held fewer samples than meant
       (``windows.py``).
     - Four samples are left to settle, and a run lasts as many periods as it needs
       samples, less half a period, since the clock falls at its start.
     - ``tests/test_divider.py`` (cases of eight samples, and one short of them).
   * - T5
     - medium
     - The planned search costs 92 s of CPU time on the landed model against the old deck's
       82 s, and more with step-downs (``old_bench_cost.py``, ``procedure.py``), while the
       latch's table was to be cut to half.
     - The deck holds no reference latch, the search runs in one ngspice process with a
       time step of a twelfth of the period, and make runs the characterisation steps side
       by side on one budget of cores.
     - The latch's table on two workers: 2,750 s of CPU time for the one-row cell with the
       earlier deck, 504 s for the redrawn cell with the new search (closing note of issue 13).
   * - T6
     - medium
     - The redraw does not close the swing budget: the held swing at tt res_bcs 125 C is
       275.6 mV, and 264.1 mV with VREF 2.5% low, and the largest swing 329.2 mV with VREF
       2.5% high (``run_swing.py``).
     - None in this issue. It is DR12, which the bias repair covers.
     - ``plan:review:DR12``.
   * - T7
     - low
     - OpenROAD's check_placement passes a two-row cell in a flipped row, whose VSS rails
       then lie on VDD, and its detailed placement moves one into such a row
       (``tworow_rows.tcl``).
     - The tiler writes every cell FIXED, and the block's script refuses a two-row cell
       that does not stand unflipped on an unflipped row below a flipped one.
     - ``make block``, whose script fails on such a placement, and the tiler's tests of the
       two-row rule.

The reviewer found sound: a two-row cell drawn to the stated figures beside all 84 kit
cells in both rows and both flips, and diagonally above and below, with no NW.d, NW.b or
EXTB.c violation (``abutment.py``, with a self-test that does see violations when the
figures are loosened); the row order OpenROAD gives; the 95% tail rule at ss -40 C (least
96.34%); the swing rows at nominal VREF; and the equal clock loading in the divider and the
flip-flop. It did not check the spine's landing, the join of the two VBN tracks, mismatch or
the ff corner, nor how the budget of cores is built.

Rows of the architecture's third review
---------------------------------------

The architecture's design review gained DR10 to DR14 when the plan was changed for two-row
cells, the divider's figure, the bias cell's power and VREF window, and the kit's diode
model in transients. Each row names the issue that covers it, and stays on the pending list
until it is covered.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 32 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR10
     - high
     - A 150 uA budget for elvane_bias with a full-size replica: the replica alone carries
       179 to 231 uA over the corners, beside 98 uA of reference and 101 uA of copy.
     - The replica is scaled down by finger count and the other branches take about 15 uA
       each.
     - The bias repair (issue 16), pending.
   * - DR11
     - high
     - A clock common mode lowered by a common resistor, with the replica following it, runs
       every unshifted cell on the lane's one VBN hot: 247 uA and 330 mV in the buffer at ss,
       res_bcs, -40 C with the clock 0.1 V down.
     - The clock stays at the CML level, and the latch gets its speed from less load on its
       outputs. The redrawn latch takes CLK and CLK_N at the CML level.
     - The latch's swing rows and its measured table, res_bcs included: the tail keeps
       96.3 to 99.0% of its settled current and every tail stays within 186 to 236 uA
       (``tests/cases/review/latch/speed.py`` on the drawn cell, and the table).
   * - DR12
     - high
     - Swing follows VREF, so with a bandgap 2.5% low the landed latch's held swing at
       res_bcs, 125 C falls from 273.6 to 267 mV.
     - A swing budget in the plan, each cell's share on its page, and a replica that sees the
       steering loss.
     - The bias repair (issue 16), pending. The redrawn latch holds 275.6 mV at nominal VREF
       and 264.1 mV with VREF 2.5% low (finding T6 below).
   * - DR13
     - medium
     - The divider's figure judged over 16 settled periods at every bisection step, with a
       second run for its reference, costs two to five times today's search.
     - The floor is half of the latch's settled DC swing, with no second run; the bisection
       judges a short window, and one run of 16 periods confirms the final figure.
     - ``elvane/divider.py`` and its tests, the latch's measured table and its cost in the
       closing note of issue 13.
   * - DR14
     - medium
     - The note that the kit's dantenna stalls once reverse biased would list the lane's hot
       row as unmet for a cause that does not apply; only ramps that start near 0 V stall.
     - The note is corrected; the lane bench starts from its DC point and the clamp holds
       no dantenna.
     - The clamp's dantenna decks (issue 14) and the lane bench (step 6), pending.
