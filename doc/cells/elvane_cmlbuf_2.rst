elvane_cmlbuf_2
===============

elvane_cmlbuf_2 is the CML buffer of the library and the first row cell. Every other CML
bench drives its cell under test through one, so that the input is the settled swing of
a real chain. A pair of sg13_lv_nmos steers a 200 uA tail between two 1.5 kohm rppd
loads, so each output moves between VDD and VDD - 0.3 V and Y follows A.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Meaning
   * - A, A_N
     - differential input, CML levels, Metal2 on neighbouring tracks
   * - Y, Y_N
     - differential output, Y follows A, Metal2 on neighbouring tracks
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
     - the pair
   * - XMT
     - sg13_lv_nmos, 8 um by 0.5 um, 10 fingers
     - the tail, gate on VBN
   * - XRL1, XRL2
     - rppd, 1 um by 5.565 um, body on VDD
     - the loads, 1.5 kohm at res_typ and 27 C

The pair is 8 um wide because a 4 um pair no longer steers the whole tail current with a
300 mV input at 125 C. The runs behind that choice are on the page of elvane_bias, under
The bias decision. The tail is 0.5 um long so that its current does not follow its drain
voltage, which moves with the input common mode.

The cell is 43 sites wide (20.64 um by 3.78 um). From left to right it holds XM2, the tail
and XM1 in one row of 0.8 um fingers below the NWell, sharing their TAIL diffusion. The two
loads lie along x in the NWell half, 0.61 um from each side edge as the slice asks, with
their body in the NWell on VDD. The layout is mirror-symmetric about its middle.
The VBN track drops to the tail's gate bus at two gates. The inputs and outputs are on the
two Metal2 tracks at the middle of the cell. TAIL is labelled in the top cell, so that a
bench can read the tail node of the extracted netlist as v(x.tail).

Note that signoff's lvs does not compare resistor bodies, so the loads' body terminal
(VDD in the schematic) is held only by the extracted netlist, not by lvs.

What the bench judges
---------------------

