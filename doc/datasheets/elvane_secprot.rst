elvane_secprot
==============

.. This page is written by elvane/datasheet.py from views/tables/elvane_secprot.csv, views/lef/elvane_secprot.lef and cells/elvane_secprot/elvane_secprot.cdl. Do not edit it.

Secondary ESD protection between a pad and the first CML stage. A 100 ohm rsil resistor in two runs limits the current into CORE, and a dantenna to VSS and a dpantenna to VDD hold CORE near the rails. It is a block of its own (LEF CLASS BLOCK) with Metal1 rails on its bottom (VSS) and top (VDD) edges and its signal pins on Metal2.

.. image:: ../../build/pictures/elvane_secprot.png
   :width: 100%

Pins
----

====  =========  ======  ======
Pin   Direction  Use     Layer
====  =========  ======  ======
VSS   INOUT      GROUND  Metal1
VDD   INOUT      POWER   Metal1
PAD   INOUT      SIGNAL  Metal2
CORE  INOUT      SIGNAL  Metal2
====  =========  ======  ======

Devices
-------

======  =========  ============  =============
Device  Model      Nodes         Size
======  =========  ============  =============
XR1     rsil       PAD MID VSS   w=2u l=13.13u
XR2     rsil       MID CORE VSS  w=2u l=13.13u
XD1     dantenna   VSS CORE      w=5u l=5u
XD2     dpantenna  CORE VDD      w=5u l=5u
======  =========  ============  =============

The block is 26.73 um by 16.4 um (438.4 um2).

Measured
--------

Measured by the bench benches/secprot.sp on the netlist that ``signoff extract`` writes, through ``make views``. Each row is one run at the corner's process and supply with the temperature shown.

===============  ========  =================  =====================  =====================
Corner           Temp (C)  PAD to CORE (ohm)  C at PAD, 10 MHz (fF)  Leakage into PAD (nA)
===============  ========  =================  =====================  =====================
typ_1p20V_27C    -40       79.36              48.53                  0.007576
typ_1p20V_27C    27        100                50.29                  0.07276
typ_1p20V_27C    125       130.7              52.33                  0.6102
slow_1p08V_125C  -40       89.48              49.19                  0.007936
slow_1p08V_125C  27        112.7              51.1                   0.07312
slow_1p08V_125C  125       147.3              53.45                  0.6106
Specification              50 to 200 ohm      at most 100 fF         at most 10 nA
===============  ========  =================  =====================  =====================
