elvane_cmllat_2
===============

elvane_cmllat_2 is the CML D-latch of the library, and the first cell with two levels of
pairs. It is transparent while CLK is high: a track pair then steers the 200 uA tail
between the two 1.5 kohm rppd loads as D says, and Q follows D. While CLK is low the tail
flows through a cross-coupled hold pair instead, which keeps Q where it was. Two of them
on opposite clock phases make the lane's flip-flop and its divide-by-two.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Meaning
   * - D, D_N
     - differential data input, CML levels, Metal2 on neighbouring tracks
   * - CLK, CLK_N
     - differential clock, CML levels, transparent while CLK is high, Metal2 on
       neighbouring tracks
   * - Q, Q_N
     - differential output, Q follows D while CLK is high, Metal2 on neighbouring tracks
   * - VBN
     - tail bias from elvane_bias, the Metal3 track at the row's middle line
   * - VDD, VSS
     - Metal1 rails of the row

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
     - sg13_lv_nmos, 16 um by 0.13 um, 20 fingers each
     - the hold pair, cross-coupled, sources on HOLD
   * - XMC1, XMC2
     - sg13_lv_nmos, 12 um by 0.13 um, 15 fingers each
     - the clock pair, gates on CLK and CLK_N, steering the tail to TRACK or HOLD
   * - XMT
     - sg13_lv_nmos, 8 um by 0.5 um, 10 fingers
     - the tail, gate on VBN, drawn as the replica's tail in elvane_bias
   * - XRL1, XRL2
     - rppd, 1 um by 5.565 um, body on VDD
     - the loads, as in elvane_cmlbuf_2

The clock enters at the CML level with no source follower, as the architecture asks, so
the tail hangs from the clock pair's sources. The track pair and the tail are those of the
stack that elvane_bias copies in its replica.

The hold pair is twice as wide as the track pair. The clock pair's on device works with
only 60 to 90 mV across it, so the tail node sits close to HOLD while the cell holds. HOLD
lies one hold-pair VGS below the high output, and with 8 um hold devices the off clock
device (gate at VDD - 0.3 V) is then barely below threshold at 125 C. Its current steers
through the track pair as D says, and when D moves against the stored value the held swing
collapses. With the first schematic (every pair 8 um) the swing held against D was 78 mV at
the typical corner and 125 C, and the value was lost at res_bcs. A 16 um hold pair lowers
its VGS, so HOLD and the tail node rise, and a 12 um clock pair steers harder. The held
swing is then 283 mV at the typical corner and 125 C and 274 mV at res_bcs. Wider still
buys little (24 um: 287 and 280 mV), and a wider track pair does not help. These are
schematic runs of ``tests/cases/review/latch/sizes.py``, variants A and J. The clock devices
have an odd finger count so that each shares a diffusion with its pair on one side and the
tail on the other.

The cell is 117 sites wide (56.16 um by 3.78 um, 212.3 um2). From left to right it holds
XM2, XM1, XMC1, the tail, XMC2, XM4 and XM3 in one band of 0.8 um fingers, each device
sharing its end columns with the next. The loads lie in the NWell as in the buffer, with
Q on the left load's outer head and Q_N on the right load's inner head, over XM3. Each
input pin's place is taken from the gate that it drives in the schematic, so a schematic
with other gate nets gets a layout that still matches it. Every signal pin reaches the two
Metal3 tracks above the bias track, where a Via2 fits. TAIL is labelled in the top cell for
the bench. Q runs across the top of the cell on Metal2 and Q_N on Metal1 between the loads.
In the extraction their wiring is 19.1 fF and 20.1 fF, and the clock couples 1.4 fF into
Q_N against 0.2 fF into Q.

What the bench judges
---------------------

The bench ``benches/cmllat_2.sp`` feeds D and CLK through their own elvane_cmlbuf_2 drivers
and loads the latch with a third, all from one elvane_bias with an ideal 0.60 V VREF. One
phase source walks the inputs through eleven settled states: transparent with D high, at
its crossing and low, holding either level, holding while D moves against it, and the
edges that give the delays. signoff runs it on the extracted netlists for the swing rows,
and ``make views`` runs it again for the measured table, with the divider deck
``benches/cmllat_2_divider.sp`` beside it.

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
   * - delay_ps
     - CLK to Q at the differential crossings of the latch's own pins, the slower edge
     -
   * - d_q_ps
     - D to Q while transparent, the slower edge
     -
   * - fmax_ghz
     - divider deck: the highest clock frequency at which two latches on opposite clock
       phases, the second's output fed back crossed, still divide by two with 90% of the
       latch's DC differential swing at each sample, by bisection on a log scale between
       0.25 and 32 GHz in 8 steps
     -

In signoff's run at both CI corners and -40, 27 and 125 C the least swing is 282.8 to
314.2 mV (lowest at the typical corner and 125 C, in the held state with D moved against
it), the largest 306.4 to 319.0 mV, and the tail keeps 96.9 to 99.0% of its settled
current at the data crossing (lowest at the slow corner and -40 C, where the tail node is
0.220 V). The measured table in the datasheet adds res_bcs, where the least swing falls to
273.6 mV at the typical corner and 125 C and the tail keeps 96.3% at the slow corner and
-40 C.

The latch is slow for a CML cell. CLK to Q is 137 to 156 ps and D to Q 89 to 101 ps in
the bench, and the divider of two latches toggles only up to 0.87 to 1.06 GHz at the CI
corners. Each output carries the hold pair's 16 um gates, about 20 fF of its own wiring
and the next cell's input through 1.5 kohm. The lane's flip-flop at 2.5 GHz and the
divider's row need a faster latch, and the pending list holds that finding.

The tests compare the bench with hand calculations and second runs on the schematics
(``tests/test_cmllat_bench.py``): the swing with the tail current times the loads from the
kit's rppd card, the delays and the clock slew with crossings found in Python from the
same waveforms, and the divider's search with runs on a fixed frequency grid. A
first-order stand-in latch of known swing, delay and hold level checks that the bench picks
the least and largest swing, the larger tail and the slower edge in both orders, that a
latch that does not hold gets no delay, and that the divider's search reports a bound that
it did not bracket by another name.

Beside sg13g2_dlhq_1
--------------------

The datasheet sets the latch beside the kit's static D-latch, measured by the project's
own bench ``benches/kit_dlhq_1.sp`` on the kit's netlist at the same corners and clock
slews. The kit cell is 30.84 um2 by its LEF, so the latch takes 6.9 times its area (6.5
by the specification's 32.7 um2, the goal cmllat_area_over_kit). Its CLK to Q is 0.77 to
0.80 times the kit cell's GATE to Q at the typical corner and 0.53 to 0.58 times at the
slow corner, while it draws about 250 uW all the time against the kit cell's leakage of
0.1 to 16 nW.

Liberty
-------

The latch is in the CML library at both CI corners, with its latch group, CLK to Q and
Q_N as rising-edge arcs, D to Q and Q_N while transparent, setup and hold of D against the
closing edge and the least CLK high pulse. ``doc/liberty.rst`` gives the definitions.
signoff's arcs check simulates every one of them again and passes 155 of 155 items at both
corners.

Fault
-----

``tests/faults/latch_data_clock_swapped.patch`` swaps D and D_N with CLK and CLK_N in the
schematic. The recipe places each input pin by the gate that it drives, so the layout
follows and lvs still matches. signoff plants it and catches it in logic, where the
mutated cell holds while D is low and Q follows CLK while D is high.
