ota1 datasheet
==============

1. Function
-----------

ota1 is the OTA of the first integrator. It is a current-starved telescopic cascode with an NMOS input pair, an NMOS tail source that sets the branch current, NMOS and PMOS cascodes, and PMOS current sources whose common gate is the cmfb pin. A bias branch fed from ibias makes the tail mirror gate and the two cascode gates inside the cell, so the supply current includes the bias.

2. Ports
--------

The ports of ota1 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - direction
     - function
   * - inp, inn
     - in
     - differential input, common mode at vcm = 0.9 V
   * - outp, outn
     - out
     - differential output, outp rises with inp
   * - cmfb
     - in
     - gate of the PMOS current sources
   * - ibias
     - in
     - reference current of 2 µA into the bias diode
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

3. Sizing
---------

The sizes below come from `clamp-sizer size specs/integrator1.toml`, run on 2026-12-20 on the gm/ID tables of the seven corners of the locked limits. The offset budget set Cs at 19 units of 206.0 fF (3.915 pF per side), and Cint is 38 units (7.830 pF). The input pair carries the least tail current that meets the settling gm at every corner within the input parasitic of 0.1 pF. The other lengths are the least-area set that gives 55 dB plus the 6 dB margin of the specification file at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 14 10 10 8 10 10 16

   * - device
     - kind
     - W (µm)
     - L (µm)
     - nf
     - ID (µA)
     - gm/ID (1/V)
     - region at tt
   * - mtail
     - nfet_01v8
     - 68.00
     - 1.00
     - 17
     - 34.00
     - 19.30
     - weak
   * - min_p, min_n
     - nfet_01v8
     - 23.72
     - 0.35
     - 4
     - 17.00
     - 20.78
     - weak
   * - mncas_p, mncas_n
     - nfet_01v8
     - 8.60
     - 0.35
     - 2
     - 17.00
     - 18.01
     - weak
   * - mpcas_p, mpcas_n
     - pfet_01v8
     - 18.12
     - 0.35
     - 4
     - 17.00
     - 14.00
     - moderate
   * - mpsrc_p, mpsrc_n
     - pfet_01v8
     - 5.92
     - 0.35
     - 1
     - 17.00
     - 10.00
     - moderate
   * - mbias_ref, mbias_vcp_sink, mbias_vbp_sink
     - nfet_01v8
     - 4.00
     - 1.00
     - 1
     - 2.00
     - 19.30
     - weak
   * - mbias_vbp, mbias_vcn_source
     - pfet_01v8
     - 4.00
     - 1.00
     - 1
     - 2.00
     - 13.10
     - moderate
   * - mbias_vcp
     - pfet_01v8
     - 1.00
     - 2.00
     - 1
     - 2.00
     - 5.56
     - strong
   * - mbias_vcn
     - nfet_01v8
     - 0.42
     - 10.00
     - 1
     - 2.00
     - 2.48
     - strong

4. Predictions and sign-off
---------------------------

The sizer's predictions for every corner are set beside the figures of the whole `signoff run signoff/integrator1.toml` of 2026-12-20 on the extracted ota1 below. The sign-off verdict of that run was SIGNOFF OPEN, with the rows of integrator1 that are not built yet on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 18 18 18

   * - corner
     - gm need (µS)
     - gm predicted (µS)
     - gain predicted (dB)
     - gain extracted (dB)
     - supply extracted (µA)
   * - tt
     - 252.4
     - 353.2
     - 64.53
     - 64.85
     - 39.78
   * - ss_cold
     - 282.6
     - 409.2
     - 66.56
     - 63.82
     - 38.39
   * - ss_hot
     - 282.6
     - 282.6
     - 62.35
     - 62.63
     - 40.33
   * - ff_cold
     - 224.3
     - 413.0
     - 65.46
     - 64.09
     - 39.22
   * - ff_hot
     - 224.3
     - 284.7
     - 61.41
     - 63.21
     - 40.99
   * - sf
     - 252.4
     - 353.9
     - 64.55
     - 63.86
     - 40.10
   * - fs
     - 252.4
     - 353.2
     - 64.55
     - 65.62
     - 39.42

The predicted supply current is 42.0 µA, the tail and four bias branches at ibias. The Monte Carlo rows of the same run gave a least gain of 64.06 dB and a largest supply current of 42.98 µA over 40 samples at tt. The stretch row psrr read the bench's cap of 120 dB at every corner, and psrr_mc read 75.60 dB at its worst sample. In that run the bench did not yet print the supply-to-output common-mode gain that now shows its supply stimulus arriving.

The gain is predicted within 2.8 dB at every corner, and the largest error is 2.7 dB at ss_cold. The tables hold VSB = 0, and the input pair and the NMOS cascode carry a fixed allowance for the threshold rise of their raised sources instead. The pytest case test_predictions_at_tt_against_the_bench holds the prediction at tt to 15 % on gm and 2 dB on gain. The case test_gain_prediction_at_every_corner holds the schematic's gain to 2 dB of the prediction at each corner. It misses by 2.9 dB at ss_cold and stays in as a listed miss.

The sizer bounds slewing of the worst residue step at 11.3 ns at ss_cold and ss_hot, against the 20 ns slew share of the window, by counting the whole step as slewing at half the tail current.

5. Planted fault
----------------

The fault halved_input_width halves the input pair's width after sizing. Its outcome on the extracted ota1 is set beside the sizer's prediction below. The fault survives, because at a fixed tail current the narrower pair moves deeper into weak inversion, which changes gm/ID little and leaves ro of the cascoded branch alone. It stays on the pending list with these figures, and the design is not weakened to catch it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - figure at ss_hot
     - sizer prediction
     - sign-off on the extracted ota1
   * - gain without the fault
     - 62.35 dB
     - 62.63 dB
   * - gain with the fault
     - 61.69 dB
     - 62.89 dB

The sizer predicts 1.05 % settling error at ss_hot with half the tail current, which is 21 times the 0.05 % of the settling row. That fault is planted when the settle bench of integrator1 exists.

6. Run time
-----------

One run of the ota bench on the extracted netlist took 0.91 to 1.05 s of CPU in three runs of its tt deck from the sign-off above. Its 47 runs over the corners and the Monte Carlo need about 47 s of CPU. The whole `signoff run` took 35 s of wall time on this machine, of which the fault took 25 s.
