elvane_cmllat_2
===============

.. This page is written by elvane/datasheet.py from views/tables/elvane_cmllat_2.csv, views/lef/elvane_cmllat_2.lef and cells/elvane_cmllat_2/elvane_cmllat_2.cdl. Do not edit it.

CML D-latch with a 200 uA tail, transparent while CLK is high. While CLK is high the clock device XMC1 gives the tail to the track pair (XM1, XM2), which steers it between two 1.5 kohm rppd loads, so Q follows D with a 300 mV single-ended swing below VDD. When CLK falls, XMC2 moves the tail to the cross-coupled hold pair (XM3, XM4), which keeps the level that Q had. The clock levels are CML levels, as the data's, with no level shift, and the hold-side clock device is the wider, so that the tail node stays high while the cell holds. The tail takes its gate from the VBN track. It is a row cell two CoreSite rows high, a flipped pair of rows around a shared VDD rail, with the VBN track on Metal3 on each row's middle line across its whole width.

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
Q      OUTPUT     SIGNAL  Metal2
Q_N    OUTPUT     SIGNAL  Metal2
=====  =========  ======  ======

Devices
-------

======  ============  ===================  =====================
Device  Model         Nodes                Size
======  ============  ===================  =====================
XRL1    rppd          VDD Q VDD            w=1u l=5.565u b=0
XRL2    rppd          VDD Q_N VDD          w=1u l=5.565u b=0
XM1     sg13_lv_nmos  Q_N D TRACK VSS      w=8u l=0.13u ng=10
XM2     sg13_lv_nmos  Q D_N TRACK VSS      w=8u l=0.13u ng=10
XM3     sg13_lv_nmos  Q_N Q HOLD VSS       w=12.8u l=0.13u ng=16
XM4     sg13_lv_nmos  Q Q_N HOLD VSS       w=12.8u l=0.13u ng=16
XMC1    sg13_lv_nmos  TRACK CLK TAIL VSS   w=10.4u l=0.13u ng=13
XMC2    sg13_lv_nmos  HOLD CLK_N TAIL VSS  w=15.2u l=0.13u ng=19
XMT     sg13_lv_nmos  TAIL VBN VSS VSS     w=8u l=0.5u ng=10
======  ============  ===================  =====================

The cell is 29.28 um by 7.56 um (221.4 um2).

Measured
--------

Measured by the bench benches/cmllat_2.sp and benches/cmllat_2_divider.sp on the netlist that ``signoff extract`` writes, through ``make views``. Each row is one run at the corner's process and supply with the temperature shown.

===============  =========  ========  =============  ==================  =========  =============  ====================  =============  ===========  =============  =============
Corner           Resistors  Temp (C)  Swing (mV)     Largest swing (mV)  Tail (uA)  Tail node (V)  Tail at crossing (%)  CLK to Q (ps)  D to Q (ps)  Divider (GHz)  CLK slew (ps)
===============  =========  ========  =============  ==================  =========  =============  ====================  =============  ===========  =============  =============
typ_1p20V_27C    typ        -40       313.6          319.2               214.6      0.3568         98.3                  131.5          79.3         2.988          79.37
typ_1p20V_27C    typ        27        308.9          315.5               211.7      0.3883         98.6                  134.7          81.55        2.914          78.46
typ_1p20V_27C    typ        125       284.8          307.2               206.9      0.4342         99.02                 143.1          87.81        2.574          77.15
typ_1p20V_27C    bcs        -40       311.2          317.2               235.7      0.3493         98.39                 122.1          74.09        3.219          72.11
typ_1p20V_27C    bcs        27        305.9          313.2               232.6      0.3807         98.66                 124.9          76.35        3.14           71.16
typ_1p20V_27C    bcs        125       275.6          304.1               227.5      0.426          99.04                 132.5          82.67        2.773          69.76
slow_1p08V_125C  wcs        -40       303.4          309.9               190        0.2172         96.93                 140.1          83.59        2.988          85.66
slow_1p08V_125C  wcs        27        300.9          308.5               188.4      0.2446         97.15                 144            85.83        2.773          85
slow_1p08V_125C  wcs        125       291.9          305.7               186.3      0.2861         97.58                 153.5          91.76        2.511          84.13
slow_1p08V_125C  bcs        -40       299.8          308                 228.7      0.2038         96.34                 121.8          73.3         3.3            71.38
slow_1p08V_125C  bcs        27        296.5          306.6               227.2      0.2305         96.55                 124.9          75.47        3.14           70.59
slow_1p08V_125C  bcs        125       283.5          304.2               225.8      0.2697         97.04                 132.5          81.27        2.843          69.39
Specification                         270 to 330 mV
===============  =========  ========  =============  ==================  =========  =============  ====================  =============  ===========  =============  =============

Swing is the least single-ended swing of Q and Q_N over three settled states: transparent, holding, and holding with D moved against the stored level, and the largest swing is the largest over the same states. Tail is the largest settled tail current. The tail node and the current that the tail keeps are taken at the data crossing while transparent, where the tail node sits lowest, the current as a share of the settled transparent one, which the replica in elvane_bias stands for. CLK to Q is taken after CLK rises with D already moved, from the clock's differential crossing to the crossing of Q or Q_N through the middle of its own settled levels, the slowest of both outputs and both output edges, as the Liberty files time it. D to Q is the larger of the two output edges while transparent, at differential crossings. CLK slew is the 20% to 80% time of the rising clock at the latch, which comes through an elvane_cmlbuf_2. The divider column is the highest clock at which a divide-by-two made of two latches toggles at half the clock, with a differential swing of at least half of the latch's settled DC swing once a clock period.

Liberty
-------

From the CML library of each CI corner (views/lib/elvane_cml_typ_1p20V_27C.lib, views/lib/elvane_cml_slow_1p08V_125C.lib), which elvane/libchar.py characterises on the netlists that ``signoff extract`` writes. The standing power is VDD times the current that the cell draws all the time. The Liberty files state it as the cell's leakage, because it is the cell's real static power.

===============  ===================  ===========  =============  =============  ===============  =============
Corner           Standing power (uW)  C at D (fF)  C at D_N (fF)  C at CLK (fF)  C at CLK_N (fF)  C at VBN (fF)
===============  ===================  ===========  =============  =============  ===============  =============
typ_1p20V_27C    253.3                16.53        16.58          22.5           26.88            54.18
slow_1p08V_125C  200.2                15.86        15.91          21.55          25.94            54.08
===============  ===================  ===========  =============  =============  ===============  =============

Delays at 50 ps input slew, driving one copy of the arc's own input pin, as the Verilog model's specify block gives them:

===============  =================  ================  ================
Corner           Arc                Output rise (ps)  Output fall (ps)
===============  =================  ================  ================
typ_1p20V_27C    CLK rising to Q    117.4             131.3
typ_1p20V_27C    D to Q             80.54             70.99
typ_1p20V_27C    CLK rising to Q_N  117.1             131.9
typ_1p20V_27C    D to Q_N           80.58             71.17
slow_1p08V_125C  CLK rising to Q    131               146.3
slow_1p08V_125C  D to Q             89.04             81.17
slow_1p08V_125C  CLK rising to Q_N  130.6             146.9
slow_1p08V_125C  D to Q_N           89.09             81.31
===============  =================  ================  ================

Timing checks at 50 ps slew on both pins, the worse of the data pin's rising and falling edge, as the Verilog model's specify block gives them:

===============  ==============================  =========
Corner           Check                           Time (ps)
===============  ==============================  =========
typ_1p20V_27C    Setup of D against CLK falling  60.98
typ_1p20V_27C    Hold of D against CLK falling   39.88
typ_1p20V_27C    CLK high pulse width            110.3
slow_1p08V_125C  Setup of D against CLK falling  66.46
slow_1p08V_125C  Hold of D against CLK falling   46.09
slow_1p08V_125C  CLK high pulse width            118.1
===============  ==============================  =========

Beside sg13g2_dlhq_1
--------------------

The kit's sg13g2_dlhq_1 is a static CMOS D-latch, transparent while GATE is high, with one output. The bench benches/kit_dlhq_1.sp simulates it on the kit's own netlist at each corner and temperature of the measured table, with straight input edges whose 20% to 80% time is the CLK slew that our latch sees in its own bench. Its GATE to Q delay is taken at 50% of VDD, driving the D input of a second sg13g2_dlhq_1, and our CLK to Q at the middle of each output's own settled levels, the slower output, driving one elvane_cmlbuf_2. Standing power is VDD times the supply current in the worst of the settled states (transparent with D high and low, and holding either level with D agreeing and with D moved). Ours is the tail current, which flows all the time, and the kit cell's is leakage.

elvane_cmllat_2 is 29.28 um by 7.56 um (221.36 um2) and sg13g2_dlhq_1 8.16 um by 3.78 um (30.84 um2), both from their LEF SIZE, so ours takes 7.18 times the kit cell's area. The specification's area goal divides by 32.7 um2, the figure that Elvane architecture (section Verification) gives for sg13g2_dlhq_1, which is not its LEF SIZE.

===============  ========  =============  =============  ============================  =============  ===========================
Corner           Temp (C)  CLK slew (ps)  CLK to Q (ps)  sg13g2_dlhq_1 GATE to Q (ps)  Standing (uW)  sg13g2_dlhq_1 standing (nW)
===============  ========  =============  =============  ============================  =============  ===========================
typ_1p20V_27C    -40       79.37          131.5          179.1                         257.5          0.1085
typ_1p20V_27C    27        78.46          134.7          178.4                         254            0.4049
typ_1p20V_27C    125       77.15          143.1          180.8                         248.3          16.06
slow_1p08V_125C  -40       85.66          140.1          277                           205.2          0.01569
slow_1p08V_125C  27        85             144            273.4                         203.5          0.03182
slow_1p08V_125C  125       84.13          153.5          270.2                         201.2          2.104
===============  ========  =============  =============  ============================  =============  ===========================
