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
       about 100 uA.
   * - level
     - XMPC copies that current, and the mirror XMND, XMNM draws it from VDD through two
       more units (R_T). Node T therefore sits at VDD - VREF x R_T/R_ref = VDD - VREF/2.
   * - replica
     - A load of the cells' own rppd (XRX, equal to a buffer load) over an 8 um data
       device and an 8 um clock device with their gates at VDD, over a tail of the
       tails' own size (8 um by 0.5 um) on VBN. Its drain is node X.
   * - amplifier
     - A symmetrical OTA (XMB1 to XMB9) drives VBN until X equals T. The 4 um by 4 um
       NMOS capacitor XCV on VBN makes VBN the loop's dominant pole.
   * - start-up
     - The weak PMOS XMS3 holds node S high while VBN is low, so XMS1 pulls VBN up. Once
       the tails conduct, XMS2 pulls S to VSS and the start-up lets go.

The replica drops VREF/2 across R_X, so it carries (VREF/2)/R_X. Every tail on VBN
copies that current, and a cell whose pair steers all of it swings I_tail x R_L =
VREF/2 = 300 mV, because R_L equals R_X in type and size. The ratio R_T/R_ref is fixed by
the unit count, so the absolute value of the w = 0.5 um units does not matter. The tail
current itself follows R_X, and moves by about -10% at res_wcs and +11% at res_bcs.

The replica's drain sits at the level of a conducting output, so its data device is in
saturation as in a real cell, and its tail node follows the tail node of a latch with D
and CLK high. A replica without a load, held at a fixed voltage, does not follow, and
tails above that voltage run hot.

The second amplifier is a symmetrical OTA because its inputs sit near VDD - 0.3 V while
VBN sits near 0.55 V. In a plain NMOS pair with a PMOS mirror the output would then sit
below the input pair's source plus a saturation voltage, and in the first schematic runs
X and T differed by up to 80 mV at 125 C. The mirrors of the OTA are 1 um long for the
same reason.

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
     - 236 to 296
     - 242 to 291
     - 199 to 210
     - 193 to 203
   * - 4 um
     - ss, wcs
     - 237 to 291
     - 230 to 275
     - 174 to 185
     - 160 to 172
   * - 4 um
     - ss, bcs
     - 202 to 275
     - 195 to 255
     - 201 to 219
     - 181 to 197
   * - 8 um
     - tt, typ
     - 293 to 319
     - 289 to 311
     - 204 to 215
     - 200 to 210
   * - 8 um
     - tt, wcs
     - 299 to 322
     - 295 to 314
     - 188 to 198
     - 184 to 193
   * - 8 um
     - tt, bcs
     - 284 to 316
     - 282 to 308
     - 223 to 236
     - 218 to 230
   * - 8 um
     - ss, typ
     - 284 to 309
     - 274 to 298
     - 197 to 208
     - 188 to 200
   * - 8 um
     - ss, wcs
     - 291 to 311
     - 281 to 300
     - 182 to 191
     - 175 to 184
   * - 8 um
     - ss, bcs
     - 272 to 307
     - 262 to 294
     - 213 to 229
     - 202 to 219
   * - 12 um
     - tt, bcs
     - 300 to 321
     - 295 to 314
     - 226 to 239
     - 221 to 234
   * - 12 um
     - ss, bcs
     - 290 to 313
     - 280 to 303
     - 217 to 232
     - 209 to 225
   * - 16 um
     - tt, wcs
     - 314 to 328
     - 309 to 322
     - 191 to 201
     - 188 to 198
   * - 16 um
     - tt, bcs
     - 306 to 324
     - 301 to 318
     - 227 to 240
     - 223 to 236

The lowest swing is always at 125 C and the highest at -40 C. With the 4 um pairs of the
plan a shared bias does not hold. The hot pairs no longer steer the whole tail current
with a 300 mV input, the loss grows along a chain (P2 of the design review), and the
buffer falls to 202 mV and the stack to 195 mV at ss, res_bcs, 125 C.

elvane_bias therefore regulates swing through a replica half-circuit with its own load,
the plan's second scheme. In DC this gives the same tail current as a current bias whose
R_ref is of the loads' type, and neither can see the current that the off side of a pair
still carries. Steering is set by pair width in each cell, so the pairs are widened as
well. With 8 um pairs the buffer holds 272 to 322 mV and its tail 182 to 236 uA over all
18 runs, and at the two CI corners (tt with res_typ, ss with res_wcs) 291 to 319 mV.
The margin is thin at ss, res_bcs, 125 C (272 mV) and for the tail at tt, res_bcs,
-40 C (236 uA).

A two-level stack with 8 um pairs falls to 262 mV at ss, res_bcs, 125 C, and holds 281 to
311 mV at the two CI corners. With 12 um pairs it holds 280 to 319 mV over all runs, and
with 16 um the buffer's tail reaches 240 uA at tt, res_bcs, -40 C. The latch and the
other two-level cells are therefore sized on their own benches in steps 3 and 7, from
about 12 um, and P1 of the design review stays open until then.

A replica of a whole pair, with its off side driven at VDD - VREF/2 and both loads,
would see the lost current and raise the tail to make up for it. We did not build one.
The 8 um buffer meets its limits on the half-circuit, and the extra tail current would
cost the 240 uA ceiling at res_bcs.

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
     - VREF stepped from 0.60 to 0.65 V in 1 ns, the peak of the unit tail current above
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
     - 199 to 210
     - 0.89 to 0.91
     - 0.582 to 0.590
     - 0 to 2.7
   * - typical, res_bcs
     - 218 to 230
     - 0.89 to 0.91
     - 0.600 to 0.603
     - 0 to 0.3
   * - slow, res_wcs
     - 174 to 184
     - 0.88 to 0.96
     - 0.632 to 0.641
     - 0 to 1.7
   * - slow, res_bcs
     - 201 to 219
     - 0.88 to 0.91
     - 0.665 to 0.667
     - 0 to 0.5

The tail comes up during the ramp. At the typical corner and 27 C it overshoots to about
twice its final value near 0.87 us while VBN rises to 0.86 V, and at every corner it
settles within 10% by 0.96 us at the latest. The
step response settles within about 100 ns with at most 2.7% overshoot, with two buffers
on VBN. More cells on the track add capacitance to VBN, which is already the dominant
pole.

The tests compare the bench with the design equation and with stand-ins
(``tests/test_bias_bench.py``). The tail current agrees within 3% with (VREF/2)/R_X
from the kit's rppd model card, and the current step with the same equation at 0.65 V.
A stand-in bias checks each edge of the 10% band, the settling limit, a tail stuck at
zero and a tail that settles away from its operating point.

The cell is 195 sites wide (93.6 um by 3.78 um). The NMOS row sets the width, and the
compensation capacitor alone takes 22 um. All seven rppd lie over the NWell with their
body on VDD. The internal routing uses Metal3 on six tracks clear of the VBN track, so
the router loses Metal3 over most of the cell.
