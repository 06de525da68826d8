elvane_cmllat_2
===============

.. This page is written by elvane/datasheet.py from views/tables/elvane_cmllat_2.csv, views/lef/elvane_cmllat_2.lef and cells/elvane_cmllat_2/elvane_cmllat_2.cdl. Do not edit it.

CML D-latch with a 200 uA tail, transparent while CLK is high. While CLK is high the clock device XMC1 gives the tail to the track pair (XM1, XM2), which steers it between two 1.5 kohm rppd loads, so Q follows D with a 300 mV single-ended swing below VDD. When CLK falls, XMC2 moves the tail to the cross-coupled hold pair (XM3, XM4), which keeps the level that Q had. The clock levels are CML levels, as the data's, with no level shift. The tail takes its gate from the VBN track. It is a row cell on CoreSite with the kit's rails and the VBN track on Metal3 across its whole width.

.. image:: ../../build/pictures/elvane_cmllat_2.png
   :width: 100%

Pins
----

=====  =========  ======  ======
Pin    Direction  Use     Layer
=====  =========  ======  ======
VSS    INOUT      GROUND  Metal1
VDD    INOUT      POWER   Metal1
VBN    INPUT      SIGNAL  Metal3
D_N    INPUT      SIGNAL  Metal2
D      INPUT      SIGNAL  Metal2
CLK    INPUT      SIGNAL  Metal2
CLK_N  INPUT      SIGNAL  Metal2
Q_N    OUTPUT     SIGNAL  Metal2
Q      OUTPUT     SIGNAL  Metal2
=====  =========  ======  ======

Devices
-------

======  ============  ===================  ===================
Device  Model         Nodes                Size
======  ============  ===================  ===================
XRL1    rppd          VDD Q VDD            w=1u l=5.565u b=0
XRL2    rppd          VDD Q_N VDD          w=1u l=5.565u b=0
XM1     sg13_lv_nmos  Q_N D TRACK VSS      w=8u l=0.13u ng=10
XM2     sg13_lv_nmos  Q D_N TRACK VSS      w=8u l=0.13u ng=10
XM3     sg13_lv_nmos  Q_N Q HOLD VSS       w=16u l=0.13u ng=20
XM4     sg13_lv_nmos  Q Q_N HOLD VSS       w=16u l=0.13u ng=20
XMC1    sg13_lv_nmos  TRACK CLK TAIL VSS   w=12u l=0.13u ng=15
XMC2    sg13_lv_nmos  HOLD CLK_N TAIL VSS  w=12u l=0.13u ng=15
XMT     sg13_lv_nmos  TAIL VBN VSS VSS     w=8u l=0.5u ng=10
======  ============  ===================  ===================

The cell is 56.16 um by 3.78 um (212.3 um2).

Measured
--------

Measured by the bench benches/cmllat_2.sp and benches/cmllat_2_divider.sp on the netlist that ``signoff extract`` writes, through ``make views``. Each row is one run at the corner's process and supply with the temperature shown.

===============  =========  ========  =============  ==================  =========  =============  ====================  =============  ===========  =============  =============
Corner           Resistors  Temp (C)  Swing (mV)     Largest swing (mV)  Tail (uA)  Tail node (V)  Tail at crossing (%)  CLK to Q (ps)  D to Q (ps)  Divider (GHz)  CLK slew (ps)
===============  =========  ========  =============  ==================  =========  =============  ====================  =============  ===========  =============  =============
typ_1p20V_27C    typ        -40       314.2          319                 214.3      0.3601         98.2                  136.9          88.96        1.056          76.85
typ_1p20V_27C    typ        27        308.7          315.7               211.4      0.3915         98.52                 139.1          91.01        1.016          76.03
typ_1p20V_27C    typ        125       282.8          308.9               206.7      0.4368         98.96                 144            96.68        0.9245         74.82
typ_1p20V_27C    bcs        -40       311.8          317.1               235.4      0.3526         98.3                  126.2          83.52        1.139          69.84
typ_1p20V_27C    bcs        27        304.5          313.6               232.4      0.3837         98.59                 128            85.59        1.117          68.95
typ_1p20V_27C    bcs        125       273.6          306.2               227.3      0.4285         98.98                 131.8          91.33        0.9602         67.61
slow_1p08V_125C  wcs        -40       304.4          309.5               189.7      0.2204         96.88                 146.5          93.48        0.9786         82.91
slow_1p08V_125C  wcs        27        301.8          308.3               188.1      0.2477         97.09                 149.5          95.59        0.9422         82.35
slow_1p08V_125C  wcs        125       290            306.4               185.9      0.2889         97.49                 156.2          101.1        0.8734         81.6
slow_1p08V_125C  bcs        -40       301            307.6               228.2      0.2069         96.3                  125.6          82.79        1.161          69.12
slow_1p08V_125C  bcs        27        297.6          306.5               226.7      0.2335         96.48                 127.9          84.81        1.117          68.39
slow_1p08V_125C  bcs        125       281.3          305.3               225.3      0.2722         96.92                 132.8          90.15        0.9973         67.26
Specification                         270 to 330 mV
===============  =========  ========  =============  ==================  =========  =============  ====================  =============  ===========  =============  =============

Swing is the least single-ended swing of Q and Q_N over three settled states: transparent, holding, and holding with D moved against the stored level, and the largest swing is the largest over the same states. Tail is the largest settled tail current. The tail node and the current that the tail keeps are taken at the data crossing while transparent, where the tail node sits lowest, the current as a share of the settled transparent one, which the replica in elvane_bias stands for. CLK to Q is the larger of the rising and falling output edges after CLK rises with D already moved, D to Q the larger of the two while transparent, both at differential crossings. CLK slew is the 20% to 80% time of the rising clock at the latch, which comes through an elvane_cmlbuf_2. The divider column is the highest clock at which a divide-by-two made of two latches still toggles at half the clock with 90% of the latch's DC differential swing.

Liberty
-------

From the CML library of each CI corner (views/lib/elvane_cml_typ_1p20V_27C.lib, views/lib/elvane_cml_slow_1p08V_125C.lib), which elvane/libchar.py characterises on the netlists that ``signoff extract`` writes. The standing power is VDD times the current that the cell draws all the time. The Liberty files state it as the cell's leakage, because it is the cell's real static power.

===============  ===================  ===========  =============  =============  ===============  =============
Corner           Standing power (uW)  C at D (fF)  C at D_N (fF)  C at CLK (fF)  C at CLK_N (fF)  C at VBN (fF)
===============  ===================  ===========  =============  =============  ===============  =============
typ_1p20V_27C    253.9                16.41        16.48          25.24          22.04            49.17
slow_1p08V_125C  200.6                15.74        15.81          24.18          21.28            49.66
===============  ===================  ===========  =============  =============  ===============  =============

Delays at 50 ps input slew, driving one copy of the arc's own input pin, as the Verilog model's specify block gives them:

===============  =================  ================  ================
Corner           Arc                Output rise (ps)  Output fall (ps)
===============  =================  ================  ================
typ_1p20V_27C    CLK rising to Q    127               149.1
typ_1p20V_27C    D to Q             95.73             82.89
typ_1p20V_27C    CLK rising to Q_N  128.7             151.6
typ_1p20V_27C    D to Q_N           97.55             85.23
slow_1p08V_125C  CLK rising to Q    141.7             166.1
slow_1p08V_125C  D to Q             105.8             94.64
slow_1p08V_125C  CLK rising to Q_N  143.5             168.8
slow_1p08V_125C  D to Q_N           107.8             97.24
===============  =================  ================  ================

Timing checks at 50 ps slew on both pins, the worse of the data pin's rising and falling edge, as the Verilog model's specify block gives them:

===============  ==============================  =========
Corner           Check                           Time (ps)
===============  ==============================  =========
typ_1p20V_27C    Setup of D against CLK falling  69.54
typ_1p20V_27C    Hold of D against CLK falling   39.88
typ_1p20V_27C    CLK high pulse width            101.2
slow_1p08V_125C  Setup of D against CLK falling  77.47
slow_1p08V_125C  Hold of D against CLK falling   45.06
slow_1p08V_125C  CLK high pulse width            107.8
===============  ==============================  =========

Beside sg13g2_dlhq_1
--------------------

The kit's sg13g2_dlhq_1 is a static CMOS D-latch, transparent while GATE is high, with one output. The bench benches/kit_dlhq_1.sp simulates it on the kit's own netlist at each corner and temperature of the measured table, with straight input edges whose 20% to 80% time is the CLK slew that our latch sees in its own bench. Its GATE to Q delay is taken at 50% of VDD, driving the D input of a second sg13g2_dlhq_1, and our CLK to Q at the differential crossings, driving one elvane_cmlbuf_2. Standing power is VDD times the supply current in the worst of the settled states (transparent with D high and low, and holding either level with D agreeing and with D moved). Ours is the tail current, which flows all the time, and the kit cell's is leakage.

elvane_cmllat_2 is 56.16 um by 3.78 um (212.28 um2) and sg13g2_dlhq_1 8.16 um by 3.78 um (30.84 um2), both from their LEF SIZE, so ours takes 6.88 times the kit cell's area. The specification's area goal divides by 32.7 um2, the figure that Elvane architecture (section Verification) gives for sg13g2_dlhq_1, which is not its LEF SIZE.

===============  ========  =============  =============  ============================  =============  ===========================
Corner           Temp (C)  CLK slew (ps)  CLK to Q (ps)  sg13g2_dlhq_1 GATE to Q (ps)  Standing (uW)  sg13g2_dlhq_1 standing (nW)
===============  ========  =============  =============  ============================  =============  ===========================
typ_1p20V_27C    -40       76.85          136.9          178                           257.2          0.1085
typ_1p20V_27C    27        76.03          139.1          177.5                         253.7          0.4049
typ_1p20V_27C    125       74.82          144            179.9                         248            16.06
slow_1p08V_125C  -40       82.91          146.5          275.5                         204.9          0.01569
slow_1p08V_125C  27        82.35          149.5          272                           203.2          0.03182
slow_1p08V_125C  125       81.6           156.2          269                           200.8          2.104
===============  ========  =============  =============  ============================  =============  ===========================
