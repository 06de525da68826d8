elvane_secprot
==============

elvane_secprot is the secondary protection that sits between a pad and the first CML
stage. The pad cell's own primary protection takes the bulk of an ESD current. What is
left reaches CORE through a 100 ohm rsil resistor, and two diodes hold CORE near the
rails: a dantenna from CORE to VSS and a dpantenna from CORE to VDD. The resistor also
sets how much current the diodes must carry while the primary clamp turns on.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Meaning
   * - PAD
     - the pad node, Metal2
   * - CORE
     - to the receiver's input, Metal2
   * - VDD
     - core supply, Metal1 rail on the top edge, tied to the dpantenna's NWell
   * - VSS
     - ground, Metal1 rail on the bottom edge over a substrate tie

Design
------

The resistor is an rsil (silicided poly) of 2 um width, drawn as two runs of 13.13 um in
series so that the block stays close to square. With the kit's 7 ohm per square and its
2.25 ohm at each end of a 2 um run, each run is 50 ohm and the pair 100 ohm at the
typical corner. The width keeps the ESD current density in the poly at half that of a
1 um resistor. Note that rsil has a temperature coefficient of 3100 ppm/K, so the series
resistance moves from about 79 ohm at -40 C to 147 ohm at 125 C on the slow corner. The
specification allows 50 to 200 ohm.

Each diode is 5 um by 5 um (25 um2 of junction and 20 um of perimeter), the smallest of
the paper's three perimeters, until the ESD study chooses. Both diodes are reverse-biased
in normal operation, so they add junction capacitance and leakage to the pad and nothing
else. At the receiver's common mode (PAD at 0.9 V) the dantenna sees 0.9 V of reverse
bias and the dpantenna only VDD - 0.9 V, so most of the pad capacitance is the
dpantenna's.

The block is drawn with klayout.db from the schematic in
``cells/elvane_secprot/elvane_secprot.cdl`` and the kit's SG13_dev PCells (rsil,
dantenna, dpantenna, ptap1, ntap1), in ``elvane/cells/secprot.py``. The diodes stand in
a column on the left, the dantenna next to the VSS tie and the dpantenna in its own NWell
under the VDD rail. A Metal1 bus joins both diodes to the upper run of the resistor and
carries the CORE pin. PAD lands on Metal2 at the lower run's left end.

What the benches judge
----------------------

The kit's diode models are written for the reverse direction, and their notes say that
forward conduction is not modelled. The clamping of CORE during an ESD event therefore
cannot be simulated with them, and no bench or document of this project claims it. The
bench ``benches/secprot.sp`` measures what the models cover.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
     - Specification
   * - rser_ohm
     - PAD and CORE forced 10 mV apart around 0.9 V, current through PAD
     - 50 to 200 ohm at -40, 27 and 125 C
   * - cpad_ff
     - Im(Y)/2 pi f at PAD at 10 MHz, PAD at 0.9 V, CORE left to the cell
     - at most 100 fF
   * - leak_na
     - DC current into PAD at 0.9 V, CORE left to the cell
     - at most 10 nA at 27 and 125 C

The bench runs on the netlist that ``signoff extract`` writes. In the measured table
that ``make views`` wrote (``views/tables/elvane_secprot.csv``) the pad capacitance is
50.3 fF at the typical corner and 27 C, of which the schematic accounts for 44.2 fF and
the extracted wiring for the rest. The leakage is highest at 125 C on the slow corner
(0.61 nA). The one-page datasheet is ``doc/datasheets/elvane_secprot.rst``.

The project's tests compare the bench with a hand calculation from the kit's model cards
(``tests/test_secprot_bench.py``). The series resistance agrees within 0.01% with sheet
resistance times squares plus the end resistance, and the pad capacitance within 0.1%
with the junction formula at 0.9 V plus the rsil's own capacitance, both on the
schematic at the typical corner.

Compared with the kit
---------------------

signoff records the block's area over that of sg13g2_SecondaryProtection on every run.
The kit's cell uses a 587 ohm rppd and diodes of about 2 and 3 um2. Ours has diodes of
25 um2 each and a lower resistance, so it is about six times larger (438 um2 against
72.9 um2 in the signoff run of this change).
