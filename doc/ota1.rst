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

The sizes below come from `clamp-sizer size specs/integrator1.toml` as `make build` ran it on 2026-12-20, on the gm/ID tables of the seven corners of the locked limits. That run chose the boosted nfet_01v8_lvt 0.84/0.35 as the integrator's critical switch, and the offset budget then set Cs at 9 units of 206.0 fF (1.854 pF per side) and Cint at 18 units (3.709 pF). The integrator datasheet, sections 3 and 4, gives that choice. The OTA's settling load includes the R·Cs of the switches in series with Cs and the stored state of 0.3 V that every integration phase rebuilds. The input pair carries the least tail current that meets the settling gm at every corner within the input parasitic of 0.1 pF, at a width whose VGS at ss_cold leaves the tail its headroom. The other lengths are the least-area set that gives 55 dB plus the 6 dB margin of the specification file at every corner.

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
     - 92.00
     - 1.00
     - 23
     - 46.00
     - 19.30
     - weak
   * - min_p, min_n
     - nfet_01v8
     - 31.60
     - 0.35
     - 8
     - 23.00
     - 20.74
     - weak
   * - mncas_p, mncas_n
     - nfet_01v8
     - 11.62
     - 0.35
     - 2
     - 23.00
     - 18.00
     - weak
   * - mpcas_p, mpcas_n
     - pfet_01v8
     - 24.55
     - 0.35
     - 5
     - 23.00
     - 14.01
     - moderate
   * - mpsrc_p, mpsrc_n
     - pfet_01v8
     - 8.02
     - 0.35
     - 2
     - 23.00
     - 10.01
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

The mirror and bias units are drawn at 0.5 µA per µm of W, so they are 4 µm wide at the 2 µA of ibias. The vcn branch carries ibias here, and the sizer raises it to a few times ibias where its diode would otherwise miss its target by more than 0.15 V, as at 1 µA.

4. Predictions and sign-off
---------------------------

The sizer's predictions for every corner are set beside the figures of the whole `signoff run signoff/integrator1.toml` of 2026-12-20 on the extracted ota1 of the sizing above. The sign-off verdict of that run was SIGNOFF OPEN, with the rows of integrator1 that are not built yet on the pending list.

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
     - 325.3
     - 477.1
     - 64.52
     - 64.87
     - 50.95
   * - ss_cold
     - 280.0
     - 552.7
     - 66.55
     - 63.50
     - 49.17
   * - ss_hot
     - 381.8
     - 381.8
     - 62.34
     - 62.70
     - 51.71
   * - ff_cold
     - 260.9
     - 557.9
     - 65.45
     - 64.09
     - 50.18
   * - ff_hot
     - 260.9
     - 384.8
     - 61.40
     - 63.40
     - 52.51
   * - sf
     - 325.3
     - 478.0
     - 64.54
     - 63.89
     - 51.41
   * - fs
     - 325.3
     - 477.1
     - 64.54
     - 65.64
     - 50.44

The predicted supply current is 54.0 µA, the tail and four bias branches at ibias. The Monte Carlo rows of the same run gave a least gain of 64.20 dB and a largest supply current of 55.81 µA over 40 samples at tt. The stretch row psrr read the bench's cap of 120 dB at every corner, and psrr_mc read 76.65 dB at its worst sample. The bench prints the supply-to-output common-mode gain beside psrr_db, which shows that its supply stimulus reached the cell. No row judges that figure. A `signoff sim` run of 2026-12-20 on the ota1 of 17 tail units read -59.99 dB at tt.

The gain is predicted within 3.1 dB at every corner. The largest errors are at ss_cold, where the prediction is 3.05 dB above the extracted gain, and at ff_hot, where it is 2.00 dB below. The tables hold VSB = 0, and the input pair and the NMOS cascode carry a fixed allowance for the threshold rise of their raised sources instead. The pytest case test_predictions_at_tt_against_the_bench holds the prediction at tt to 15 % on gm and 2 dB on gain. The case test_gain_prediction_at_every_corner holds the schematic's gain to 2 dB of the prediction at each corner. In the last pytest run of 2026-12-20 it missed by 3.27 dB at ss_cold (63.28 dB on the schematic) and by 2.06 dB at ff_hot (63.46 dB), and both corners stay in as listed misses.

The sizer bounds slewing at 16.7 ns at ss_cold and ss_hot, against the 20 ns slew share of the window, by counting the whole change of one output, half of the 0.3 V state and of the 112.5 mV step, as slewing at half the tail current.

The noise budget takes the OTA's noise excess 1 + gm,source / gm,input from the sized OTA at each corner, 1.48 at tt in the sizing run. The pytest case test_noise_excess_against_the_bench holds it within 5 % of the same ratio from an operating point of the ota bench, which gave 1.470 on the ota1 of 17 tail units in a pytest run of 2026-12-20.

5. Planted fault
----------------

The fault halved_input_width halves the input pair's width after sizing. Its outcome on the extracted ota1 is set beside the sizer's prediction below. The fault survives, because at a fixed tail current the narrower pair moves towards strong inversion, which changes gm/ID little and leaves ro of the cascoded branch alone. It stays on the pending list with these figures, and the design is not weakened to catch it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - figure at ss_hot
     - sizer prediction
     - sign-off on the extracted ota1
   * - gain without the fault
     - 62.34 dB
     - 62.70 dB
   * - gain with the fault
     - 61.67 dB
     - 62.42 dB

The sizer predicts 0.425 % settling error at ss_hot with half the tail current, which is 8.5 times the 0.05 % of the settling row. That fault is planted when the settle bench of integrator1 exists.

6. Run time
-----------

The `signoff run` of the `.ci/run` of 2026-12-20 at the commit that added boot1 took 83 s of wall time on this machine with 8 cores, of which the fault took 72 s, because its build sizes the integrator again. An earlier run on the ota1 of 17 tail units measured one run of the ota bench on the extracted netlist at 0.91 to 1.05 s of CPU, so its 47 runs over the corners and the Monte Carlo need about 47 s of CPU.
