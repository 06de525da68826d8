elvane_bias
===========

elvane_bias sits at the start of every CML row and drives the VBN track on Metal3, which
every tail of the row takes its gate from. It makes the tails carry the current that
gives a 300 mV swing across the cells' own rppd loads, at every process, supply,
temperature and resistor corner.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Meaning
   * - VREF
     - the chip's reference, 0.60 V nominal, Metal2
   * - VBN
     - tail bias, the Metal3 track across the cell at the row's middle line
   * - VDD, VSS
     - Metal1 rails of the row

Design
------

The cell holds a replica of one side of a two-level cell at VDD - VREF/2. It has five
parts (``cells/elvane_bias/elvane_bias.cdl``):

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - What it does
   * - reference
     - Four rppd units in series (R_ref, XRR1 to XRR4) to VSS. The amplifier XMA1 to
       XMA5 holds their top at VREF through the PMOS XMPF, so they carry VREF/R_ref,
       about 100 uA. The PMOS capacitor XCG (8 um by 4 um) on the amplifier's output G1
       keeps this loop stable with the wiring capacitance on R.
   * - level
     - XMPC copies that current, and the mirror XMND, XMNM draws it from VDD through two
       more units (R_T). Node T therefore sits at VDD - VREF x R_T/R_ref = VDD - VREF/2.
   * - replica
     - A load of the cells' own rppd (XRX, equal to a buffer load) over an 8 um data
       device and an 8 um clock device with their gates at VDD, over a tail of the
       tails' own size (8 um by 0.5 um) on VBN. Its drain is node X.
   * - amplifier
     - A symmetrical OTA (XMB1 to XMB9) drives VBN until X equals T. The 8 um by 4 um
       NMOS capacitor XCV on VBN makes VBN the loop's dominant pole.
   * - start-up
     - The weak PMOS XMS3 holds node S high while VBN is low, so XMS1 pulls VBN up. Once
       the tails conduct, XMS2 pulls S to VSS and the start-up lets go.

The replica drops VREF/2 across R_X, so it carries (VREF/2)/R_X. Every tail on VBN
copies that current, and a cell whose pair steers all of it swings I_tail x R_L =
VREF/2 = 300 mV, because R_L equals R_X in type and size. The ratio R_T/R_ref is fixed by
the unit count, so the absolute value of the w = 0.5 um units does not matter. The tail
current itself follows R_X, and with the amplifiers' own errors it spans about 180 to
237 uA over tt and ss, the three resistor corners and -40 to 125 C.

The replica's drain sits at the level of a conducting output, so its data device is in
saturation as in a real cell, and its tail node follows the tail node of a latch with D
and CLK high. A replica without a load, held at a fixed voltage, does not follow, and
tails above that voltage run hot.

The second amplifier is a symmetrical OTA because its inputs sit near VDD - 0.3 V while
VBN sits near 0.55 V. In a plain NMOS pair with a PMOS mirror the output would then sit
below the input pair's source plus a saturation voltage, and in the first schematic runs
X and T differed by up to 80 mV at 125 C. The OTA's PMOS loads and mirrors are 8 um by
1 um, so that their gate voltage is low enough to leave the input pair in saturation when
it is hot (B3 in the design review).

The bias decision
-----------------

The choice between a shared current bias and a bias that regulates swing was made before
this cell was frozen, on the schematics, with ``tests/cases/bias_decision/decide.py``. It
runs one elvane_bias feeding a chain of four buffers, a chain of three buffers for the
clock, and a two-level stack (a data pair on a clock pair, with a hold pair, standing for
the latch, the XOR and the mux) driven from both chains. Each run takes the swing of the
third buffer and of the stack between the two data states, and the tail current and
tail node of each. The runs cover tt at 1.20 V and ss at 1.08 V, res_typ, res_wcs and
res_bcs, -40, 27 and 125 C, and pairs of 4, 8, 12 and 16 um in every cell (the replica
keeps 8 um). Every device is drawn in fingers of 0.8 um, as in the layouts, because the
kit's model gives a single 8 um finger about 25% more current than ten of 0.8 um at the
same gate voltage.

.. list-table:: Decision runs, range over -40, 27 and 125 C
   :header-rows: 1

   * - Pairs
     - Process, resistors
     - Buffer swing (mV)
     - Stack swing (mV)
     - Buffer tail (uA)
     - Stack tail (uA)
   * - 4 um
     - tt, typ
     - 243 to 297
     - 249 to 292
     - 203 to 210
     - 196 to 203
   * - 4 um
     - ss, wcs
     - 247 to 292
     - 238 to 275
     - 179 to 185
     - 164 to 172
   * - 4 um
     - ss, bcs
     - 222 to 278
     - 212 to 257
     - 213 to 221
     - 188 to 198
   * - 8 um
     - tt, typ
     - 299 to 320
     - 295 to 312
     - 208 to 216
     - 203 to 210
   * - 8 um
     - tt, wcs
     - 304 to 322
     - 299 to 314
     - 191 to 198
     - 186 to 193
   * - 8 um
     - tt, bcs
     - 293 to 317
     - 290 to 310
     - 229 to 237
     - 223 to 231
   * - 8 um
     - ss, typ
     - 300 to 310
     - 288 to 299
     - 206 to 209
     - 195 to 201
   * - 8 um
     - ss, wcs
     - 302 to 312
     - 291 to 301
     - 188 to 191
     - 180 to 185
   * - 8 um
     - ss, bcs
     - 298 to 309
     - 283 to 297
     - 228 to 231
     - 214 to 221
   * - 12 um
     - tt, bcs
     - 308 to 323
     - 303 to 316
     - 231 to 240
     - 227 to 235
   * - 16 um
     - tt, wcs
     - 319 to 329
     - 314 to 323
     - 194 to 202
     - 191 to 198
   * - 16 um
     - tt, bcs
     - 314 to 325
     - 309 to 319
     - 233 to 241
     - 229 to 237

The lowest swing is always at 125 C and the highest at -40 C. With the 4 um pairs of the
plan a shared bias does not hold. The hot pairs no longer steer the whole tail current
with a 300 mV input, the loss grows along a chain (P2 of the design review), and the
buffer falls to 222 mV and the stack to 212 mV at ss, res_bcs, 125 C.

elvane_bias therefore regulates swing through a replica half-circuit with its own load,
the plan's second scheme. In DC this gives the same tail current as a current bias whose
R_ref is of the loads' type, and neither can see the current that the off side of a pair
still carries. Steering is set by pair width in each cell, so the pairs are widened as
well. With 8 um pairs the buffer holds 293 to 322 mV and the stack 283 to 314 mV over all
18 runs, and every tail lies within 180 to 237 uA. The margin is thinnest for the tail at
tt, res_bcs, -40 C (237 uA against 240 uA). With 12 or 16 um pairs the tails reach 240 to
241 uA there, so 8 um is the width that holds both limits on this bias. The latch and
the other two-level cells are still sized on their own benches in steps 3 and 7.

A replica of a whole pair, with its off side driven at VDD - VREF/2 and both loads,
would see the lost current and raise the tail to make up for it. We did not build one.
The 8 um cells meet their limits on the half-circuit, and the extra tail current would
cost the 240 uA ceiling at res_bcs.

These runs use the schematic as it now stands, after the review of the change (B1 to B6
in the design review). Before that review the second amplifier's input pair sat in
triode when hot, X drifted up to 21 mV from T, and the 8 um stack fell to 262 mV at ss,
res_bcs, 125 C.

What the bench judges
---------------------

The bench ``benches/bias.sp`` holds elvane_bias with an ideal 0.60 V VREF, a unit tail
(an 8 um by 0.5 um sg13_lv_nmos of ten fingers on VBN) under an 8 um data device and an
8 um clock device with their gates at VDD and a load like the buffer's, and two
elvane_cmlbuf_2 on VBN as a load.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
     - Specification
   * - itail_ua
     - DC current of the unit tail
     - 160 to 240 uA at -40, 27 and 125 C
   * - start_us
     - VDD ramped from 0 over 1 us, the last instant at which the unit tail current lies
       outside 10% of its value at 4 us. A tail that settles at another current than
       the operating point's prints no value.
     - at most 2 us at -40 and 125 C
   * - vbn_v
     - DC, VBN
     -
   * - overshoot_pct
     - VREF stepped from 0.60 to 0.55 V in 1 ns, the unit tail current's excursion past
       its settled value, as a share of the current step
     -

The overshoot stands in for the loop's phase margin. A single-pole loop has none, and a
margin of 60 degrees gives about 9%.

.. list-table:: Measured table (``make views``, extracted netlists), range over -40, 27 and 125 C
   :header-rows: 1

   * - Corner
     - Tail (uA)
     - Start-up (us)
     - VBN (V)
     - Step overshoot (%)
   * - typical, res_typ
     - 203 to 210
     - 0.82 to 0.93
     - 0.586 to 0.590
     - 0.4 to 10.7
   * - typical, res_bcs
     - 223 to 231
     - 0.83 to 0.93
     - 0.602 to 0.606
     - 0.1 to 9.1
   * - slow, res_wcs
     - 179 to 185
     - 0.95 to 1.05
     - 0.638 to 0.642
     - 0 to 8.3
   * - slow, res_bcs
     - 213 to 221
     - 0.96 to 1.06
     - 0.668 to 0.682
     - 0 to 4.8

The tail comes up during the ramp and settles within 10% by 1.06 us at the latest. The
step response settles within about 100 ns. Its overshoot is largest at -40 C (10.7% at
the typical corner) with two buffers on VBN. A second-order loop overshoots that much at
about 58 degrees of phase margin.
More cells on the track add capacitance to VBN, which is already the dominant pole.

The step is taken downwards. Above about 0.63 V at ss, res_bcs and 125 C the reference
amplifier runs out of headroom, and a step to 0.65 V there lands in a state with half as
much current again (B2 in the design review). The VREF that holds every limit at every
corner of the decision runs is 0.565 to 0.605 V, so the reference must be held to about
1% of 0.60 V.

The tests compare the bench with the design equation and with stand-ins
(``tests/test_bias_bench.py``). The tail current agrees within 3% with (VREF/2)/R_X
from the kit's rppd model card, and the current step with the same equation at 0.55 V.
A stand-in bias checks each edge of the 10% band, the settling limit, a tail stuck at
zero, a tail that settles away from its operating point, the least step in both senses,
and the overshoot of a known dip (22%) and of a bump the wrong way (none).

The cell is 278 sites wide (133.44 um by 3.78 um). The NMOS row sets the width, and the
VBN capacitor alone takes about 44 um. All seven rppd lie over the NWell with their body
on VDD. The internal routing uses Metal3 on six tracks clear of the VBN track, so the
router loses Metal3 over most of the cell. G1 reaches its capacitor XCG on about 36 um
of Metal3, whose resistance the capacitance-only extraction does not see.

Open findings of the design review on this cell are B2 (the reference amplifier's
headroom when hot), B4 (the spread of the swing under mismatch, 14 to 17 mV at one
sigma with the kit's mismatch models, which signoff does not judge) and B6 (the copy
mirror's 2 to 4% error).
