Changes to the plan
===================

The Elvane architecture is the plan that every cell is built to. This page holds the
changes made to it after its first review, so that the cells of later steps are drawn to
the changed plan. Each change names the section of Elvane architecture that it replaces,
and everything else in that document stands. The runs behind the figures are the decks
in ``tests/cases/review``. Their findings and the review of these changes are in the
design review.

Headroom in two-level CML cells
-------------------------------

This replaces the headroom paragraphs of section Process and operating conditions and
the bias cell's replica in section The central five.

The CML level stays 300 mV single-ended below VDD, with 1.5 kohm rppd loads and a
200 uA tail. We set the headroom budget at ss, 1.08 V, -40 C, where the threshold
voltage is highest.

Two-level cells (latch, AND, XOR, mux, divider) take their lower-level inputs (clock,
select, B) at the CML level, unshifted, with no source follower. Lowering a lower-level
gate lowers the node that the tail hangs from, so a level shift takes tail headroom
away, and a real NMOS follower drops a whole VGS (0.73 V at ss -40 C), which switches the
stacked pair off.

Pairs and clock pairs are sg13_lv_nmos of 4 um by 0.13 um. Every tail is an
sg13_lv_nmos of L = 0.5 um and W = 8 um (two fingers) on the shared VBN track.

The bias cell's replica is a stack of one data device and one clock device (both 4 um,
gates at VDD) over a replica tail of the tails' own size. The amplifier sets VBN so that
this stack carries VREF/R_ref. The replica's drain then follows the drain of a latch
tail with D and CLK high over process, supply and temperature. A replica held at a fixed
voltage does not, and tails that sit above that voltage run hot (at the typical corner
they sit at 0.31 to 0.40 V).

The sizing rule is as follows. At the stacked cells' lowest tail voltage (the data
crossing at ss -40 C) a tail must deliver at least 95% of the replica current. At every
CI corner and temperature, every tail on the VBN track must stay within 160 to 240 uA,
and every cell's swing within the specification's 270 to 330 mV. A pair is widened only
if its swing at 125 C falls below that range. The latch bench runs at ss -40 C before
elvane_bias is frozen in step 2.

.. list-table:: Runs with ideal loads and an ideal 200 uA replica current
   :header-rows: 1

   * - Run
     - Tail voltage
     - Tail current
     - Swing
   * - r2_1_latch_headroom.cir, ss -40 C, clock unshifted, D and CLK high
     - 0.202 V
     - 200.4 uA
     - 295 mV
   * - the same at the data crossing
     - 0.173 V
     - 192.1 uA
     -
   * - r2_1_fix_corners_ss.cir and r2_1_fix_corners_tt.cir, stacked replica, latch,
       -40, 27 and 125 C
     - ss 0.173 to 0.243 V, tt 0.321 to 0.404 V
     - 192 to 204 uA
     - 276 to 297 mV
   * - the same, buffer
     - ss 0.222 to 0.318 V, tt 0.377 to 0.488 V
     - 202 to 224 uA
     - 275 to 309 mV

The tightest margin is the buffer's swing at tt 125 C (275 mV against 270 mV), where a
4 um pair driven with 300 mV no longer steers all of its tail current. The resistor
corner, the ff corner and speed were not part of these runs.

The review of this change (P1 to P4 in the design review) adds these rules:

- Every CML bench drives the cell under test through an elvane_cmlbuf_2, so that its input
  is the settled swing of a real chain. Sizing is judged on those runs.
- Each two-level cell (AND, XOR, mux) is sized from its own bench on both levels, not from
  the latch's. If no sizing holds 270 to 330 mV on the shared current bias, the bias
  regulates swing instead, through a replica half-circuit with its own load. The choice is
  made in step 2 before elvane_bias is frozen.
- The reference resistor is an rppd of the loads' type. The buffer and bias benches run
  res_bcs as well as the CI corners' res_typ and res_wcs, and the tail current must stay
  within 160 to 240 uA there too.
- The 95% rule is checked at the crossing that a driving elvane_cmlbuf_2 produces, at the
  resistor corners.

Rail capacitance of the HBM-like pulse bench
--------------------------------------------

This replaces the paragraph on the HBM-like pulse in section Specification rows.

The lane contains no decoupling cell. The only capacitance between VDD and VSS that the
lane guarantees is the clamp block's own, which its extracted netlist carries. A bare
10 mm sg13_hv_nmos has 3.4 to 4.5 pF with its gate low and 8.5 to 9.4 pF with its gate
on VDD below threshold (r2_2_clamp_capacitance.cir, tt 27 C).

Every HBM-like pulse row (rcclamp.hbm_vdd_peak_v and rcclamp.hbm_share_pct) therefore
runs twice at each CI corner, on the extracted clamp with VSS grounded, for 2 us. One
run has 100 pF beside the cell, the other has nothing beside it. The bench prints the
worse of the two runs, which is the higher VDD peak and the lower current share. The
limits do not change.

The current share is measured at the drain of the wide NMOS, because in the run with
nothing beside the cell every amp of the pulse enters the block. A lane fed through the
kit's sg13g2_IOPadVdd has that cell's own RC clamp in parallel, which the bench leaves
out, so the bench's VDD peak is the higher of the two (P5 in the design review).

The reason is the time that the clamp's inverter has before the rail reaches 2.0 V. The
pulse rises at 0.13 A/ns, so before the clamp conducts VDD = 0.065 nC x t^2 / C with t in
ns. r2_2_hbm_rail_charge.cir gives 1.754 ns with 100 pF and 0.784 ns with 20 pF. With only
the clamp's own 3.4 to 9.4 pF the same formula gives 0.32 to 0.54 ns.

EXTBlock keep-out at the side edges
-----------------------------------

This replaces the EXTBlock figure in the Side keep-out row of section The slice.

The slice keeps EXTBlock (rppd) 0.61 um from each side edge, where the plan gave
0.38 um, and 0.49 um above the VSS edge and 0.13 um below the VDD edge, where the plan
gave nothing. The plan's figure added rule EXTB.c (0.31 um) to the 0.07 um by which
sg13g2_inv_1 and sg13g2_dlhq_1 draw pSD past their edge. Twelve other cells of
sg13g2_stdcell draw pSD further past their edge, up to 0.30 um (sg13g2_ebufn_2 and
sg13g2_slgcp_1), and the slice promises that any kit cell may stand beside an Elvane
cell. The new figure is EXTB.c plus that largest overhang. Across the rails, every kit cell
draws pSD 0.18 um past its VSS edge and stops 0.18 um short of its VDD edge, and a flipped
row of kit cells (fill cells among them) may share either edge, which gives the figures at
the rails (P6 in the design review). ``tests/test_slice.py`` places every kit cell beside
the slice in both flips, and as a flipped row above and below it, and measures the
distance.

Bias cell and pair width
------------------------

This replaces the bias cell's row in section The central five, the paragraph on the
bias cell below it, and the pair width in section Process and operating conditions.

Pairs of 4 um do not steer the whole tail current with a 300 mV input once they are
hot. At 125 C a chain of elvane_cmlbuf_2 with 4 um pairs settles at 202 to 249 mV, and a
data pair on a clock pair driven from that chain gives 195 to 254 mV, over tt and ss and
the three resistor corners (the decision runs, ``tests/cases/bias_decision``). The
buffer's pair and the replica's data and clock devices are therefore 8 um by 0.13 um.
Tails stay at 8 um by 0.5 um. Two-level cells are sized from their own benches in steps
3 and 7, and the decision runs put them at about 12 um. Every device is drawn in fingers of
0.8 um, and the schematics give the finger count.

elvane_bias holds the drop across a replica load at VREF/2. The cell contains:

- a reference made of four rppd units in series (R_ref), which an NMOS-input amplifier
  holds at VREF through a PMOS (MPF), so that it carries VREF/R_ref, with an 8 um by
  4 um PMOS capacitor on the amplifier's output;
- a PMOS copy of that current (MPC) and an NMOS mirror that draws it through two more
  units (R_T) from VDD, so that node T sits at VDD - VREF x R_T/R_ref = VDD - VREF/2;
- a replica half-circuit, that is a load of the cells' own rppd (R_X, equal to R_L)
  over an 8 um data device and an 8 um clock device with their gates at VDD and a tail
  of the tails' own size on VBN;
- a symmetrical OTA with NMOS inputs and 8 um by 1 um PMOS loads that drives VBN until
  the replica's drain X equals T, and an 8 um by 4 um NMOS capacitor on VBN that makes
  VBN the loop's dominant pole;
- a start-up path that pulls VBN up while it is near 0 V and lets go once the tails
  conduct.

Every tail on VBN then copies I_tail = (VREF/2)/R_X. With R_X equal to the loads, the
fully steered swing I_tail x R_L is VREF/2, whatever the resistor corner, and the tail
current moves with R_X. With the amplifiers' own errors the tail spans about 180 to
237 uA over tt and ss, the three resistor corners and -40 to 125 C, and the drop across
R_T is 296 to 317 mV rather than exactly VREF/2. The
replica's drain sits at the level of a cell's low output, so its data device works in
saturation like a cell's, and its tail node follows a two-level cell's.

The plan's two schemes coincide in this circuit. A current bias with R_ref of the
loads' type gives the same I_tail x R_L, and a half-circuit that regulates its own swing
sees only the conducting side, so neither sees the current that the off side of a pair
still carries. Steering is what the 8 um pairs buy.

The second amplifier is a symmetrical OTA because its inputs sit near VDD - 0.3 V while
its output (VBN) sits near 0.55 V. A plain NMOS pair with a PMOS mirror then has its
output below its own source plus a saturation voltage, and the first schematic runs left
up to 80 mV between X and T at 125 C.

The review of this change (B1 to B6 in the design review) added the finger rule, the
wider OTA loads, the larger VBN capacitor and the capacitor on the reference amplifier's
output. Three findings stay open: the reference amplifier's headroom when hot (B2), the
spread of the swing under mismatch (B4) and the copy mirror's error (B6).

Liberty of the CML library and the first routed block
------------------------------------------------------

This replaces the paragraph on Liberty thresholds in section Views and where they come
from, and adds the routed block of step 2 to section The lane macro.

**Thresholds.** signoff's arcs check places a Liberty threshold between the levels of
each pin. For an input these are the configured CML levels (VDD - 0.3 V and VDD), and
for an output the low and high at which it settles in the same run. The CML library
therefore gives its thresholds as shares of the swing: input and output thresholds at
50%, which is the CML midpoint (VDD - 0.15 V for a 300 mV input), and slew thresholds at
20% and 80%. The plan's 87.5% of VDD would put the re-simulated input threshold at
VDD - 0.04 V, near the top of the swing. The mixed library can keep the same numbers,
because a CMOS output has no configured levels and its 50% is then VDD/2. Each file
says in its header what its percentages are shares of.

**Tables.** Delay and output slew are tabulated over input slew and load. Both pins of a
pair ramp together as straight ramps between the CML levels, and both outputs carry the
same load, which is how signoff drives and loads the cell. Arcs come from both pins of
each input pair (A and A_N), so that STA times the complement net as well. The grid on
each axis starts from a few points and adds a point where linear interpolation between
neighbours misses the simulated value by more than a set share, for a fixed number of
steps.

**Power.** A CML cell draws its tail current all the time. Liberty's leakage of a CML
cell is therefore VDD times the cell's standing supply current, which is its real
standing power, and the file and the datasheet say so. The internal energy follows
Liberty's definition: the energy that the supplies deliver beyond the standing current,
less C_load x VDD^2 / 2 for each output that switches. A pair only moves its constant
current from one side to the other, so this is close to -C_load x VDD^2 for each input
edge, and STA's switching power plus the internal energy gives back close to zero. Each
output of a pair carries half of an edge's energy. The fixture that feeds VBN in signoff
gives its elvane_bias a supply source of its own, so that a cell's leakage and energy
are its own and not the bias cell's.

**elvane_bias in Liberty.** The cell has pins only: VREF as an input with its
capacitance and VBN as an output, with no function and no arc. Its leakage is its own
standing power. In the CML cells VBN is an input with its capacitance and no arc.

**The routed block.** ``blocks/elvane_lane`` is the seed of the lane macro of step 6.
It is two pad pitches wide, with the pitch read from the width of sg13g2_IOPadIn in the
kit's sg13g2_io LEF. One elvane_bias feeds the whole lane. A VBN spine on Metal4, which
the tiler writes as special wiring, crosses the rows and lands with a Via3 on the VBN
track of each row's CML run, so every run either starts at the bias cell, abuts another
run or lies under the spine. Elvane cells draw no Metal4, so the spine may cross any of
them. The block holds two rows of CoreSite: the bias cell, an elvane_cmlbuf_2 and an
sg13g2_inv_1 in the first, and two abutted elvane_cmlbuf_2 in the second (flipped), so
the chain runs through three buffers. The inverter makes the complement of a CMOS control
pin, as LPBK is made in the lane, in the sites left at the end of the CML run. The tiler in
the elvane package places every instance, checks the runs and the spine, and writes the
floorplan. OpenROAD adds Metal1 rails and Metal5 stripes for VDD and VSS, routes every
signal with its global and detailed routers on Metal2 to Metal5, and writes the ODB. VBN
is a special net that the routers leave alone, because its only wires are the abutted
tracks and the spine. KLayout writes the block's GDS from the cells' own GDS and the kit's.

Metal5 is a horizontal layer in the kit's technology LEF, and OpenROAD's power-grid tool
lays stripes only along a layer's direction, so the block's script turns Metal5 vertical
for the grid alone and back before routing. Each stripe's via stack goes down to the
rails where neither cell has Metal2 or Metal3 near its rails.

A signal pin that lies under the bias track cannot take a Via2. Each output of
elvane_cmlbuf_2 therefore has a second pin shape on its own wiring above the track.

Two-row CML cells, a faster latch and the divider's figure
----------------------------------------------------------

This replaces the slice height in section The slice, the latch's sizes in section Process
and operating conditions, the divider's row in section Specification rows, and the worker
pool in section Build. It answers finding S2 of the design review, in part.

**Why the latch is slow.** On its extraction the landed elvane_cmllat_2 carries about
95 fF on each output at ss 1.08 V 125 C: about 20 fF of wiring along its 56 um band, 31 fF
of the 16 um hold pair's gates, 19 fF of the next buffer's input and the rest in drains.
With 1.65 kohm loads at res_wcs that is an output time constant of about 155 ps.

**What we tried.** The ways were run with ``tests/cases/review/latch/speed.py``: the latch's
schematic with its wiring and inner-node capacitance lumped onto each net, between the
extracted buffers and bias cell, in the latch bench of the landed cell and in a divider of
two latches judged as described below. The lumped schematic of the landed cell reads the
divider 8% faster than its extraction does (2.54 against 2.35 GHz at ss 125 C), because
the extraction's couplings between nets act as Miller capacitance.

.. list-table:: Lumped schematics at ss 1.08 V 125 C, held swing at tt res_bcs 125 C
   :header-rows: 1
   :widths: 46 18 18 18

   * - Variant (wiring on each output)
     - Held swing (mV)
     - CLK to Q (ps)
     - Divider (GHz)
   * - landed sizes (extracted wiring, about 20 fF)
     - 273.6
     - 160
     - 2.54
   * - landed sizes, half the wiring
     - 273.6
     - 146
     - 2.89
   * - hold pair 8 um, clock pair 8.8 um (8 fF)
     - lost
     - 99
     - 2.03
   * - hold pair 9.6 um, clock pair 8.8 um (8 fF)
     - 185
     - 109
     - 3.12
   * - hold pair 11.2 um, clock 7.2 and 15.2 um (8 fF)
     - 275.6
     - 133
     - 2.95
   * - hold pair 12.8 um, clock 10.4 and 12 um (8 fF)
     - 263.9
     - 128
     - 3.12
   * - hold pair 12.8 um, clock 10.4 and 15.2 um (8 fF)
     - 275.6
     - 133
     - 3.01
   * - the same with 4 fF
     - 275.6
     - 128
     - 3.17

A narrower hold pair is much faster, but below about 12 um it loses the held swing against
D at 125 C, which is S1: the off clock device sees one hold-pair VGS less 0.3 V at its gate,
and its leakage steers through the track pair as D says. With that leakage removed in the
schematic, the off device's gate driven far below its source while the cell holds, the 9.6 um
pair holds 290 mV, so the hold pair's own gain is not the limit. Cures for the
leakage were tried and fail. Clock or hold devices at L = 0.2 to 0.25 um are worse, because
the kit's models give the longer device a lower threshold, and an off device at
L = 0.2 um leaks four times as much. A clock-gated device from VDD into TRACK only shares
the leakage with the track pair by width, and leaks in the transparent state in turn,
which costs up to 30 mV of transparent swing for 20 mV of held swing. The off clock device
as a stack of two needs four times the gate on CLK and costs 50 ps of CLK to Q. An unequal
clock pair, the hold side wide and the track side narrow, raises the tail node while the
cell holds and buys about 10 mV of held swing for a few percent of speed.

The latch is therefore redrawn with a track pair of 8 um (10 fingers), a hold pair of
12.8 um (16 fingers), a track-side clock device of 10.4 um (13 fingers), a hold-side clock
device of 15.2 um (19 fingers) and the tail as before. The clock pins are no longer equal:
CLK carries 10.4 um of gate and CLK_N 15.2 um. In the divider and in a flip-flop each clock
line carries one of each.

**Two-row cells.** A CML cell may be two CoreSite rows high, 7.56 um. It is drawn as a
flipped pair of kit rows:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Two-row value
   * - Rails
     - VSS on Metal1 centred on y = 0 and y = 7.56 um, VDD on Metal1 centred on
       y = 3.78 um, each 0.44 um wide across the whole cell; substrate ties under both
       VSS rails and an NWell tie under VDD
   * - NWell
     - from y = 1.75 um to y = 5.81 um, 0.24 um past each side edge
   * - N+ Activ
     - below y = 1.44 um or above y = 6.12 um, and within 0.55 um of a side edge below
       y = 1.28 um or above y = 6.28 um
   * - EXTBlock
     - 0.61 um from each side edge and 0.49 um from each VSS edge
   * - Bias track
     - VBN on Metal3, 0.30 um wide, centred on y = 1.89 um and on y = 5.67 um, across
       the whole cell, both tracks joined inside the cell
   * - LEF
     - SIZE of the width by 7.56 um on CoreSite, SYMMETRY X Y, CLASS CORE

Every figure is that of a one-row cell mirrored about y = 3.78 um, so a single-row
Elvane cell or kit cell abuts the two-row cell in either row, the lower one unflipped and
the upper one flipped. The tiler places a two-row cell in a row that is not flipped,
and the same sites of the row above must be flipped and free. It takes the cell's two
VBN tracks as part of the CML runs of both rows. signoff's abutment check lays the
two-row cells beside each other and beside stacked one-row cells. The block's script
refuses a two-row cell that does not stand on an unflipped row below a flipped one,
because OpenROAD's check_placement passes one in a flipped row. The routed block gains a
fourth row for the latch's upper half. The latch stands under the VBN spine beside its clock
buffer, and the power stripes keep to the two ends of the block, clear of the latch's rails.

**The drawn latch.** The upper row holds XM4 at the left end, the track pair in the middle
sharing a TRACK column and XM3 at the right end, each ending on its source, so each output's
drains form one Metal2 run along the row. The lower row holds the clock devices either side
of the tail. The loads lie in the NWell above the middle rail, and the cross-coupling, the
clock runs and HOLD's link between the hold devices cross the middle of the cell on
Metal3. The cell is 29.28 um by 7.56 um (221.4 um2). Each output carries 12.3 fF of wiring
(19.1 and 20.1 fF landed), about half of it the drains' coupling to their own sources,
which the band's alternating columns set. On the extraction at ss 1.08 V 125 C
(``tests/cases/review/latch/speed.py`` with the drawn netlist) the held swing is 275.6 mV
at tt res_bcs 125 C, CLK to Q at the worse single output 150 ps and the divider 2.54 GHz
(165 ps and 2.35 GHz landed). With every wiring capacitance of the extraction removed the
same devices reach 3.26 GHz, and with only the outputs' removed 3.01 GHz, so the 2.9 GHz
that the lane wants with margin needs the outputs' wiring under about 4 fF, or a hold pair
that S1 does not allow. S2 stays open with these figures.

**The divider's figure.** The measured table's fmax_ghz follows the specification's row
cmldiv_fmax. Two latches on opposite clock phases, the second's output fed back crossed,
are driven from one elvane_cmlbuf_2, and the second latch drives one more. A run at clock
frequency f is judged on one sample a clock period: V(Q) - V(Q_N) of the divider's output
where the clock at the latches falls, which is where the second latch opens and its output
has held for half a period. After four samples left to settle, the samples must alternate
in sign and each must differ from the one before by at least half of the full swing, twice
the output latch's differential level with the clock stopped. The search is a bisection on
a log scale from 0.5 to 12 GHz in 7 steps, the last 2.5% wide, each step judging four
samples. The figure found is then run once with 16 samples judged. If that run fails, the
figure steps down by one step of the bisection and is run again, at most four times, and a
figure still unconfirmed is an error. The landed latch gives 2.35 GHz by this measure at ss
125 C on its extraction, against 2.49 GHz by counting cycles alone.

**Cost.** The divider deck holds no reference latch of its own. The search runs in one
ngspice process, with the longest time step a twelfth of the clock period, and its judgement
is made in Python from the waveform, so that the judge has tests of its own. Every ngspice
run of the project takes a slot of one shared budget of cores before it starts, and make
runs independent steps side by side, so that the tables, Liberty and the tests together
never start more simulations than there are cores. On two workers the latch's measured table
took 2,750 s of CPU time for the one-row cell with the earlier deck, 848 s for the same netlists
with the new search before the review moved its sample and settling, and 504 s for the redrawn
cell with the search as described here.

The review of this change (T1 to T7 in the design review) moved the divider's sample from
the output's largest magnitude to the falling clock crossing, and its settling from two
samples to four.
