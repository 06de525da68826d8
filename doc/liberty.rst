The CML library in Liberty
==========================

The CML row cells have one Liberty file for each CI corner, ``views/lib/elvane_cml_CORNER.lib``.
``make liberty`` writes them with ``elvane/libchar.py`` on the netlists that ``signoff extract``
writes, and signoff compares the committed files with the rebuilt ones. Every entry is
simulated with VBN fed by an extracted elvane_bias and an ideal 0.60 V VREF, the same fixture
that signoff's logic and arcs checks use.

Thresholds
----------

Liberty's percentages are shares of each pin's own swing. A CML input swings from VDD - 0.3 V
to VDD, so its 50% point is the CML midpoint, VDD - 0.15 V. An output is measured between the
low and the high at which it settles before and after the edge. Slews are taken from 20% to
80% of the swing. This is how signoff's arcs check places the thresholds when it simulates
the tables again, so the files use 50, 20 and 80 and not a share of VDD.

Tables
------

Delay and output slew are tabulated over input slew and load. Both pins of an input pair
ramp together as straight ramps, and both outputs of a pair carry the load of the table.
Each deck makes one rising and one falling input edge, with ngspice's ``pulse`` sources and
``meas`` statements.

The grid starts at 10, 50 and 250 ps of input slew and 1, 7 and 50 fF of load. Each axis is
refined along the middle of the other: a point is added halfway (geometrically) between two
neighbours where straight-line interpolation misses the simulated delay or slew by more than
3% and 0.5 ps. At most three rounds are run and at most six points are kept on an axis. On
elvane_cmlbuf_2 this gives six slews and five loads at both corners. The last load is the
output's max_capacitance.

Arcs come from both pins of an input pair, so STA times the complement net too. The
Verilog models take their path delays from the committed files through a specify block
that ``elvane/specify.py`` writes into ``cells/NAME/NAME_specify.vh``. Each delay is the table
entry at 50 ps input slew into one copy of the arc's own input pin, and the macro
ELVANE_SLOW selects the slow corner's values.

Power
-----

A CML cell draws its tail current all the time, so its Liberty leakage is VDD times that
standing current and the load current. This is the cell's real static power, 255.6 uW for
elvane_cmlbuf_2 at typ_1p20V_27C, which is VDD times the 212.8 uA tail of its measured table.
The fixture's elvane_bias runs on a supply source of its own, so these figures hold no share
of the bias cell. elvane_bias states its own standing power (694 uW at typ_1p20V_27C) as its
leakage.

Internal energy follows Liberty's definition: what the supplies deliver on an edge beyond the
standing current, less C_load x VDD^2 / 2 for each output that switches, split equally over
the two outputs. A pair only moves its constant current from one side to the other, so the
supplies deliver close to nothing extra and the internal energy is about -C_load x VDD^2 / 2
an output. STA's switching power, which counts C_load x VDD^2 / 2 for each output edge, then
adds back to about zero.

Pin capacitance is the charge that the input source delivers over an edge of 50 ps at the
lightest load, divided by the 0.3 V swing. VBN's capacitance is measured with a 10 mV step
on a source that holds VBN at its bias value, and VREF's with the same step on elvane_bias,
once the reference loop has settled (50 ns after the step). Both agree within 5% with an AC
run at 1 MHz on the schematics (``tests/test_libchar.py``). VREF's charge follows the loop
for tens of ns, and 2 ns after the step it gives 5.6 fF against the settled 6.7 fF.

elvane_bias has pins only, VREF as an input and VBN as an output, with no function and no
arc. Its bench stands in for logic and arcs in signoff.

The latch
---------

elvane_cmllat_2 is in the same files. Liberty describes it with a ``latch (IQ, IQN)`` group
whose data is D and whose enable is CLK, so Q is IQ, Q_N is IQN and CLK is marked as the clock.
D_N and CLK_N always switch with their partners, so they have a capacitance and no arc, and STA
does not time those two nets. Since the latch was redrawn on two rows its clock devices differ
(10.4 um on CLK, 15.2 um on CLK_N), and so do the two clock pins' capacitances.

============  =================  =======================  ===============================================
Entry         Pins               timing_type              Conditions
============  =================  =======================  ===============================================
Delay, slew   CLK to Q, Q_N      rising_edge, non_unate   D set opposite to the stored value first
Delay, slew   D to Q, Q_N        combinational            CLK high, Q positive and Q_N negative unate
Setup         D against CLK      setup_falling            rise_constraint for D rising, fall for falling
Hold          D against CLK      hold_falling             as the setup
Pulse width   CLK                min_pulse_width          rise_constraint, the high pulse
============  =================  =======================  ===============================================

The delay tables come from one deck a grid point. It makes eight edges: D rises and falls
with CLK high, which gives the D arcs, and then twice the latch is closed, D is moved and
CLK rises again, which makes Q rise and then fall on a clock edge. The four edges of the
tables take the table's slew, and the others are quick 50 ps edges, each followed by 0.5
ns. signoff walks up to an edge with 2 ns between inputs, and on the extracted latch 2 ns
here moved no delay by more than 0.3 ps and no slew by more than 0.4 ps. The grid is
refined as the buffer's, on both arcs' figures. The time step is kept to 10 ps at most.
Against 2 ps this moved no delay by more than 0.8 ps (0.6%) and no slew by more than 0.1
ps, and it halves the run time.

Internal energy, pin capacitance and leakage follow the buffer's definitions. The CLK arcs'
energy comes from the clock's rising edge, on which the supplies give about 4 fJ less than
their standing current would, against a few tenths of a fJ on a D edge.
CLK's fall capacitance is taken on the quick edges, since no edge of the tables lowers CLK.
Leakage is given for each of the six states of CLK, D and the stored value, and the cell's
leakage is their mean.

Setup, hold and pulse width
~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are simulated with the tables' lightest load on both outputs, at 10, 50 and 250 ps on
each axis. The setup and hold tables run over the clock's slew in rows and the data's slew in
columns, and the pulse width over the clock's slew. Each entry is the worse of Q and Q_N.

* The setup is the least time from D's 50% crossing to CLK's falling 50% crossing at which
  both outputs take the new value, each with a delay from D at most 10% above its delay when
  CLK falls long after.
* The hold is the least time from CLK's falling 50% crossing to D's 50% crossing at which
  both outputs keep the stored value, each staying on its side of the level where it is
  judged, VDD - 0.05 V or above for a 1 and VDD - 0.25 V or below for a 0. These are the
  output levels of signoff's configuration. It is negative where D may move before CLK closes.
* The pulse width is the least CLK high pulse, from its rising to its falling 50% crossing,
  after which both outputs hold the new value, each with a delay from CLK's rise at most 10%
  above its delay after a long pulse. D has moved to the new value while CLK was low, and the
  width is the worse of storing a 1 and storing a 0.

The hold is bounded by the judged levels and not by a share of the swing, because signoff
counts a glitch only past those levels. A bound of 10% of the swing, taken from where each
output settles, gave a hold of 47 ps at typ_1p20V_27C (CLK at 10 ps, D at 50 ps) on the resized
latch, and signoff found the cell undisturbed at 33 ps. The outputs also move on their own
when the latch closes, because they settle at a smaller swing in hold. On the first layout
that was 9 to 10% of the swing at slow_1p08V_125C, and on the resized one the 1 dips to
VDD - 0.031 V and settles at VDD - 0.006 to VDD - 0.013 V.

Each entry is a bisection. A run with a long gap comes first, and gives the levels and delays
that the others are judged against. Both ends of the bracket are simulated next, and a bracket
whose low end passes or whose high end fails stops the run with an error. The bracket is then
halved 8 times, and the end that passes is the stated value. With s the sum of the two slews
and d the slower output's delay in the long run, the brackets are

=============  ====================  ========================
Entry          Low end               High end
=============  ====================  ========================
Setup          -(20 ps + s / 4)      20 ps + 2 d + 0.7 s
Hold           -(20 ps + s / 4)      150 ps + 0.7 s
Pulse width    0                     20 ps + 2 d + CLK's slew
=============  ====================  ========================

so that they follow the cell. Resizing the latch from its first layout moved the setup at
10 ps slews from 45 to 80 ps, past the fixed bracket it had then. The step that is left is
0.7 to 2.9 ps, the larger at 250 ps.

Each entry runs in one ngspice process in its own folder, which takes its transients one after
another in pipe mode and writes each run's waveforms, which the characteriser reads. The start
state's nodes come from one run beforehand and are given as nodesets. For an open latch this
is an operating point, and it spares each run the source stepping that otherwise takes a third
of it. For the pulse width the latch is closed on the old value and D is moved, and the run
goes on 2 ns, as signoff leaves between inputs. The nodesets then lead each run's operating
point to the stored value. The time step is kept to 10 ps at most. Against 2 ps this moved the
setup at 50 ps slews by 2 ps on the schematics and by 0.1 ps on the extracted latch, and the
hold and pulse width by less. On the schematics the search finds that setup within 2.2 ps of a
sweep on a 1 ps grid with a 2 ps time step (``tests/test_libchar.py``).

A pulse narrower than half its edges' ramps does not reach the 50% point, since its two ramps
overlap. The width is the time between the two edges' own 50% points, as signoff places them.
