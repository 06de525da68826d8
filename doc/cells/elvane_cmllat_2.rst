elvane_cmllat_2
===============

elvane_cmllat_2 is the CML D-latch of the library, and the first cell with two levels of
pairs. It is transparent while CLK is high: a track pair then steers the 200 uA tail
between the two 1.5 kohm rppd loads as D says, and Q follows D. While CLK is low the tail
flows through a cross-coupled hold pair instead, which keeps Q where it was. Two of them
on opposite clock phases make the lane's flip-flop and its divide-by-two. The cell is two
CoreSite rows high, which keeps its outputs' wiring short.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Meaning
   * - D, D_N
     - differential data input, CML levels, Metal2 on neighbouring tracks
   * - CLK, CLK_N
     - differential clock, CML levels, transparent while CLK is high, Metal2 on
       neighbouring tracks; CLK carries 10.4 um of gate and CLK_N 15.2 um
   * - Q, Q_N
     - differential output, Q follows D while CLK is high, Metal2 on neighbouring tracks
   * - VBN
     - tail bias from elvane_bias, the Metal3 tracks on the middle line of each row
   * - VDD, VSS
     - Metal1 rails: VSS at the bottom and top edges, VDD on the shared middle rail

Design
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - XM1, XM2
     - sg13_lv_nmos, 8 um by 0.13 um, 10 fingers each
     - the track pair, gates on D and D_N, sources on TRACK
   * - XM3, XM4
     - sg13_lv_nmos, 12.8 um by 0.13 um, 16 fingers each
     - the hold pair, cross-coupled, sources on HOLD
   * - XMC1
     - sg13_lv_nmos, 10.4 um by 0.13 um, 13 fingers
     - the track-side clock device, gate on CLK
   * - XMC2
     - sg13_lv_nmos, 15.2 um by 0.13 um, 19 fingers
     - the hold-side clock device, gate on CLK_N
   * - XMT
     - sg13_lv_nmos, 8 um by 0.5 um, 10 fingers
     - the tail, gate on VBN, drawn as the replica's tail in elvane_bias
   * - XRL1, XRL2
     - rppd, 1 um by 5.565 um, body on VDD
     - the loads, as in elvane_cmlbuf_2

The clock enters at the CML level with no source follower, as the architecture asks, so
the tail hangs from the clock pair's sources. The track pair and the tail are those of the
stack that elvane_bias copies in its replica.

The hold pair's width is set by holding against D at 125 C (finding S1 of the design
review). While the cell holds, the hold-side clock device works with only 60 to 90 mV
across it, so the tail node sits just below HOLD, which lies one hold-pair VGS below the
high output. The off track-side clock device, its gate at VDD - 0.3 V, then conducts, and
its current steers through the track pair as D says. A wider hold pair lowers its VGS, and
a wider hold-side clock device lowers the drop across it, which both raise the tail node.
A narrower track-side device leaks less but is slower to take the tail when the clock
rises. With these sizes the held swing against D is 275.6 mV at tt res_bcs 125 C, against
273.6 mV for the landed one-row cell with its 16 um hold pair and 12 um clock pair. A
9.6 um hold pair would be about 15% faster in the divider but keeps only 185 mV there. The
ways tried, and the runs behind them, are in Changes to the plan, section Two-row CML
cells, a faster latch and the divider's figure.

The cell is 61 sites wide and two rows high (29.28 um by 7.56 um, 221.4 um2). The upper
row holds XM4 at the left end, the track pair in the middle sharing a TRACK column and XM3
at the right end, each device ending on its source, so the drains of each output form one
Metal2 run along the row and the sources a second run beyond it. The lower row holds XMC1,
the tail and XMC2. The loads lie in the NWell above the middle rail, each under its own
output's run. Each hold device's gate reaches the far output over Metal3 across the middle
of the cell, and HOLD's two halves are joined over Metal3 along the lower row. In the
extraction each output carries 12.3 fF of wiring, against 19.1 and 20.1 fF in the one-row
cell. Each input pin's place is taken from the gate that it drives in the schematic, so a
schematic with other gate nets gets a layout that still matches it. TAIL is labelled in the
top cell for the bench.

Every pin keeps two Metal3 tracks where a Via2 lands clear of the cell's own Metal3 and the
bias tracks, but CLK, which keeps one: CLK's own Via2 at the end of its run across TRACK's
riser and the VBN join keeps the router off the track above it. CLK_N keeps two other
tracks, so the pair need not share one. ``tests/test_cmllat_layout.py`` lists this as a
miss.

What the bench judges
---------------------

The bench ``benches/cmllat_2.sp`` feeds D and CLK through their own elvane_cmlbuf_2 drivers
and loads the latch with a third, all from one elvane_bias with an ideal 0.60 V VREF. One
phase source walks the inputs through eleven settled states: transparent with D high, at
its crossing and low, holding either level, holding while D moves against it, and the
edges that give the delays. signoff runs it on the extracted netlists for the swing rows,
and ``make views`` runs it again for the measured table, with the divider deck
``benches/cmllat_2_divider.sp`` beside it, which holds only the circuit and which
``elvane/divider.py`` drives.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
     - Specification
   * - swing_mv
     - DC, the least swing of Q and Q_N over the transparent state, the held state and the
       held state with D moved against it
     - 270 to 330 mV at -40, 27 and 125 C (cmllat_swing)
   * - swing_max_mv
     - the largest swing over the same states
     - 270 to 330 mV (cmllat_swing_top, a row of the implementation)
   * - itail_ua
     - DC current of the latch's own VSS, the largest of the settled states
     -
   * - vtail_v
     - DC, the TAIL node with D at the driver's crossing while transparent
     -
   * - tail_keep_pct
     - the tail current at that crossing over the larger transparent settled current, whose
       stack (a track device over a clock device) is the one that elvane_bias copies
     - at least 95% (cmllat_tail_share, a row of the implementation)
   * - clk_q_ps
     - CLK to Q at a single output, from the clock's differential crossing at the latch's
       pins to the crossing of Q or Q_N through the middle of its own settled levels before
       and after the edge (from the DC sweeps), the slowest of both outputs on both clock
       edges, as the Liberty files time it
     -
   * - d_q_ps
     - D to Q while transparent, the slower edge
     -
   * - fmax_ghz
     - divider deck: the highest clock frequency at which two latches on opposite clock
       phases, the second's output fed back crossed, divide by two with at least half of
       the output latch's settled DC swing, as described below
     -

The bench also prints delay_ps, CLK to Q at the differential crossings of Q and Q_N, which
the table gave before clk_q_ps. The single outputs do not cross their middles together with
the pair. On the one-row cell's extraction at typ_1p20V_27C 27 C, after the first clock
edge Q passed its middle 13 ps before the pair crossed and Q_N 10 ps after it, so clk_q_ps
was 149 ps where delay_ps was 139 ps.

The divider is two latches on opposite clock phases, the second's output fed back crossed
to the first, clocked through one elvane_cmlbuf_2 and loaded with another, all on one
elvane_bias with an ideal 0.60 V VREF. A run at a clock frequency is judged on samples,
one a clock period: the value of V(Q) - V(Q_N) at the divider's output where the clock at
the latches falls, which is where the second latch opens and its output has held its value
for half a period. The run passes if, after 4 samples left to settle, the next samples
alternate in sign and each differs from the one before it by at least half of the full
swing. The full swing is twice the magnitude of the output's differential level with the
clock stopped high, where the output latch holds.

The search is a bisection on a log scale between 0.5 and 12 GHz in 7 steps, each step
judging 4 samples, and the frequency found is the highest that passed. The last step is
2.5% wide. The ends are not simulated, so a search in which no step passes prints
fmax_below_ghz = 0.5 and one in which every step passes prints fmax_above_ghz = 12, and the
table then stops with an error. The figure found is confirmed by one run that judges 16
samples. If it fails, the figure steps down by one step of the bisection and is confirmed
again, at most 4 times, and a figure still unconfirmed is an error. Every run and its
samples are listed in ``trials.csv`` in the run's folder.

The divider has a symmetric, metastable operating point as well, which a plain DC point
finds. The deck's .ic holds the state with Q high for a first run with the clock stopped,
and every node's settled value then becomes a nodeset of the same circuit, loaded again in
the same ngspice process. The DC point and every run then start from that state at once,
without source stepping. A DC level below 0.1 V, or a run that does not start within 25% of
it, is an error. The longest time step is a twelfth of the clock period, which moved no
figure of the one-row cell's extraction against a twenty-fourth.

In the measured table at both CI corners and -40, 27 and 125 C the least swing is 284.8 to
313.6 mV (lowest at the typical corner and 125 C, in the held state with D moved against
it), the largest 305.7 to 319.2 mV, and the tail keeps 96.9 to 99.0% of its settled
current at the data crossing (lowest at the slow corner and -40 C, where the tail node is
0.217 V). res_bcs adds a least swing of 275.6 mV at the typical corner and 125 C and a tail
share of 96.3% at the slow corner and -40 C. signoff's run judges the same rows again at
the CI corners.

The latch is still slow for the lane. CLK to Q is 131 to 154 ps and D to Q 79 to 92 ps at
the CI corners, and the divider of two latches reaches 2.51 GHz at the slow corner and
125 C and 2.91 GHz at the typical corner and 27 C. The lane's flip-flop and the divider's
row want 2.9 GHz at the slow corner with margin. Each output still carries the hold pair's
gates, about 12 fF of its own wiring and the next cell's input through 1.5 kohm, and the
pending list holds the finding (S2).

The tests compare the bench with hand calculations and second runs on the schematics
(``tests/test_cmllat_bench.py``): the swing with the tail current times the loads from the
kit's rppd card, the delays and the clock slew with crossings found in Python from the
same waveforms, and the single outputs' delays with crossings of the middle of the levels
from the DC sweeps. A first-order stand-in latch of known swing, delay and hold level
checks that the bench picks the least and largest swing, the larger tail and the slower
edge in both orders, the slowest of the four single delays whichever it is, and that a
latch that does not hold gets no delay. The divider's tests (``tests/test_divider.py``)
judge written waveforms just above and just below the swing floor, with a slip, with too
few samples, and missing, garbled or cut short. They run the search and the step-down on a
stub, the whole measurement on stand-in latches against the hand figure, and the search
on the schematics against 40-period runs at a quarter below and a quarter above the
figure, which numpy counts.

Beside sg13g2_dlhq_1
--------------------

The datasheet sets the latch beside the kit's static D-latch, measured by the project's
own bench ``benches/kit_dlhq_1.sp`` on the kit's netlist at the same corners and clock
slews. The kit cell is 30.84 um2 by its LEF, so the latch takes 7.2 times its area (6.8
by the specification's 32.7 um2, the goal cmllat_area_over_kit). Its CLK to Q is 0.73 to
0.79 times the kit cell's GATE to Q at the typical corner and 0.51 to 0.57 times at the
slow corner, while it draws about 250 uW all the time against the kit cell's leakage of
0.02 to 16 nW.

Liberty
-------

The latch is in the CML library at both CI corners, with its latch group, CLK to Q and
Q_N as rising-edge arcs, D to Q and Q_N while transparent, setup and hold of D against the
closing edge and the least CLK high pulse. ``doc/liberty.rst`` gives the definitions.
The clock pins' capacitances differ, as their gates do.

Fault
-----

``tests/faults/latch_data_clock_swapped.patch`` swaps D and D_N with CLK and CLK_N in the
schematic. The recipe places each input pin by the gate that it drives, so the layout
follows and lvs still matches. signoff plants it and catches it in logic.
