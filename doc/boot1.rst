boot1 datasheet
===============

1. Function
-----------

boot1 lifts the gate of one critical switch of integrator1 about one supply above the switch's OTA-input terminal while the switch conducts, so that the switch's gate-to-source voltage is nearly VDD at every corner and every integrator state. Each of the four critical switches (the CDS feedback switch and the Cint switch of each side) has its own boot1, referred to its own OTA-input terminal, so a held overload state cannot push any device past its voltage limit.

When clk is low, mbot grounds the bottom plate of the bootstrap capacitor Cb, mpre charges its top plate to vdd, and the cascoded pair mcas and mdis holds the gate line at vss. When clk rises, mnpg pulls the gate of the pass device mpass down to the bottom plate, mpass connects the top plate to the gate line, and mtrk connects the bottom plate to track. The gate line then rides on Cb's charge above track. mpg returns the gate of mpass to vdd in the next low phase. The n-wells of mpre and mpass sit on the top plate, the highest node of the cell, and mcas keeps the discharge device mdis within the supply.

2. Ports
--------

The ports of boot1 are listed below, in the order of the cell's netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - direction
     - function
   * - clk
     - in
     - high while the switch conducts
   * - clkb
     - in
     - complement of clk
   * - track
     - in
     - the switch's OTA-input terminal, which the gate follows
   * - gate
     - out
     - the boosted gate line of the switch
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

3. Sizes and layout
-------------------

The devices come from clamp_sizer/booster.py and the capacitor from the sizer, which takes the least Cb on a 5 fF grid whose model level reaches 90 % of VDD with the switch's gate as load. In the last `make build` of 2026-12-20 that was 70 fF, drawn as a square cap_mim_m3_1 of 5.83 µm. Every transistor has one finger and L = 0.35 µm, which keeps the leakage at ff_hot, and with it the droop of the gate line over a phase, below 1 mV. The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 12 12 30

   * - device
     - kind
     - drain, gate, source, body
     - W (µm)
     - L (µm)
     - role
   * - mpre
     - pfet_01v8
     - top, gate, vdd, top
     - 0.84
     - 0.35
     - precharges the top plate
   * - mpass
     - pfet_01v8
     - gate, pg, top, top
     - 0.84
     - 0.35
     - connects the top plate to the gate line
   * - mpg
     - pfet_01v8
     - pg, clk, vdd, vdd
     - 0.42
     - 0.35
     - turns mpass off while clk is low
   * - mnpg
     - nfet_01v8
     - pg, clk, bot, vss
     - 0.42
     - 0.35
     - turns mpass on while clk is high
   * - mtrk
     - nfet_01v8
     - bot, gate, track, vss
     - 0.84
     - 0.35
     - lifts the bottom plate to track
   * - mbot
     - nfet_01v8
     - bot, clkb, vss, vss
     - 0.84
     - 0.35
     - grounds the bottom plate
   * - mcas
     - nfet_01v8
     - gate, vdd, mid, vss
     - 0.42
     - 0.35
     - cascode of the gate line's pull-down
   * - mdis
     - nfet_01v8
     - mid, clkb, vss, vss
     - 0.42
     - 0.35
     - pulls the gate line down
   * - cb
     - cap_mim_m3_1
     - top, bot
     - 5.83
     - 5.83
     - bootstrap capacitor, about 70 fF

The layout is drawn by clamp_sizer/layout/boot1.py in batch Magic with the kit's device generators. The eight transistors sit in a block of 5.0 by 4.8 µm beside the capacitor, because the kit's rule capm.10 refuses diffusion, poly, local interconnect, metal1 and n-well under a MiM. mpre and mpass share an n-well tied to top, apart from mpg's n-well on vdd, and the NMOS row stands on a p-tap tied to vss. Every port is a labelled pin in the top cell, gate and track on metal2 and the others on metal1. In the `signoff run signoff/integrator1.toml` of 2026-12-20 the cell passed DRC in the KLayout deck and Magic's full rules, and LVS matched 9 devices and 6 ports. Its extraction held 13.84 fF of wiring, and its bounding box is 12.51 by 6.23 µm, 77.9 µm².

4. Booster check
----------------

The booster check runs boot1 with one critical switch on its gate line over four clock cycles at every corner of the locked limits. It reads the boosted gate-to-source voltage of the switch, its droop over a phase, and the largest voltage across any two pins of every device of the cell and of the switch. The command is `python -m clamp_sizer.checks.booster NETLIST [--extracted NETLIST] [--overload]`, and its last line is `booster: PASS` or `booster: FAIL` with the count of failed runs. It exits with 0 only on PASS.

The bench is benches/booster.sp. Its parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - part
     - value
   * - clk
     - 0 to VDD, high for 200 ns of a period of 500 ns (fs = 2 MHz), edges of 0.2 ns, first rise at 50 ns
   * - clkb
     - high while clk is low, falling 5 ns before clk rises and rising 5 ns after clk falls
   * - switch
     - nfet_01v8_lvt W/L = 0.84/0.35, gate on gate, drain on track, source on the held plate, bulk on vss
   * - held plate
     - 3.709 pF, the size of Cint, set back to the case's level through an ideal 100 Ω switch while clkb is high
   * - track
     - ideal source at the case's level
   * - run
     - 4 cycles, reltol 1e-5, time step at most 0.5 ns, waveforms written as an ngspice raw file

The devices are read from the cell's subcircuit in the netlist, each transistor with its drain, gate, source and bulk and each MiM capacitor with its two plates, so a device added to the cell is judged without a change to the check. Parasitic capacitors and resistors of an extracted netlist are wiring and are not judged. The cases of the check are listed below. The two overload cases are run with `--overload`.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 40

   * - case
     - track (V)
     - held plate (V)
     - use
   * - normal
     - 0.900
     - 0.750
     - OTA input at vcm, Cint's left plate 0.15 V off it
   * - overload_low
     - 0.540
     - 0.147
     - OTA input at the low end of its overload range, left plate at vcm - S
   * - overload_high
     - 0.800
     - 0.147
     - OTA input at the high end of its overload range, left plate at vcm - S

The figures of each run are defined below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - start
     - v(gate) - v(track) 10 ns after clk rises in the last phase
   * - end
     - v(gate) - v(track) 1 ns before clk falls in the last phase
   * - droop
     - highest v(gate) - v(track) from start to end of the last phase, minus end
   * - first
     - end of the first phase after the clocks start
   * - least
     - least end over the four phases, the judged level
   * - device maximum
     - largest voltage across any two pins of the device over the whole run

The check passes when every device stays within the corner's VDD plus 5 % at every instant of the run and when the least level at ss_cold is at least 1.40 V. Gate to bulk of an NMOS whose gate is on the boosted line, the switch and mtrk, is excepted at the instants when it conducts, that is when its gate is above the lower of its drain and source by more than the threshold that the kit's model reports at that instant. A run that ngspice does not finish, a missing or truncated raw file, a missing vector or a value that is not finite fails the run.

The figures of the run `python -m clamp_sizer.checks.booster build/netlist/boot1.spice` of 2026-12-20 on the schematic netlist, with Cb drawn at 5.83 µm, are listed below. The sizer's level is VDD·Cb/(Cb + Cgate + Cline) with Cb = 70 fF, Cgate = 2.45 fF and Cline = 5 fF.

.. list-table::
   :header-rows: 1
   :widths: 11 8 9 9 9 9 9 11 16 10

   * - corner
     - VDD (V)
     - start (V)
     - end (V)
     - droop (mV)
     - first (V)
     - least (V)
     - sizer's level (V)
     - worst device
     - maximum (V)
   * - tt
     - 1.80
     - 1.5996
     - 1.5992
     - 0.56
     - 1.5990
     - 1.5990
     - 1.6269
     - mcas d-b
     - 2.607
   * - ss_cold
     - 1.62
     - 1.4663
     - 1.4664
     - 0.33
     - 1.4665
     - 1.4664
     - 1.4642
     - mcas d-b
     - 2.451
   * - ss_hot
     - 1.62
     - 1.4585
     - 1.4580
     - 0.62
     - 1.4580
     - 1.4580
     - 1.4642
     - mcas d-b
     - 2.437
   * - ff_cold
     - 1.98
     - 1.7305
     - 1.7300
     - 0.56
     - 1.7300
     - 1.7300
     - 1.7896
     - mcas d-b
     - 2.764
   * - ff_hot
     - 1.98
     - 1.7180
     - 1.7174
     - 0.83
     - 1.7172
     - 1.7172
     - 1.7896
     - mcas d-b
     - 2.741
   * - sf
     - 1.80
     - 1.5990
     - 1.5987
     - 0.51
     - 1.5986
     - 1.5986
     - 1.6269
     - mcas d-b
     - 2.607
   * - fs
     - 1.80
     - 1.6006
     - 1.6001
     - 0.63
     - 1.6002
     - 1.6001
     - 1.6269
     - mcas d-b
     - 2.606

The level meets its limit. The least level at ss_cold is 1.4664 V, 66 mV above 1.40 V, and the first phase after the clocks start reaches the settled level within 0.2 mV at every corner. The droop is at most 0.83 mV over a phase, at ff_hot. The sizer's level lies within 4.1 % of the schematic at every corner and is higher everywhere except at ss_cold. The load that the schematic's level implies is 8.6 to 9.4 fF against the sizer's 7.45 fF, and the high MiM corner of ss_cold and ss_hot raises the drawn Cb to 82.3 fF, which hides most of that difference there.

The pytest case test_level_against_the_charge_share compares the level at tt with VDD·Cb/(Cb + Cload). Cb is the drawn 71.52 fF, and Cload is 7.34 fF, the gate areas of the switch, of mtrk and of mpass at an oxide capacitance of 8.32 fF/µm². The boosted line takes its charge into these three channels, which all sit at track. The hand value is 1.632 V against 1.5996 V, 2.0 % above, and the case holds it within 5 %.

The largest voltage across two pins of each device in the same run is listed below, with the pins that carry it.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11

   * - device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - mpre
     - 2.025 d-g
     - 1.846 d-g
     - 1.843 d-g
     - 2.191 d-g
     - 2.207 d-g
     - 2.036 d-g
     - 2.016 d-g
   * - mpass
     - 2.025 d-s
     - 1.872 d-g
     - 1.850 d-g
     - 2.191 d-s
     - 2.207 d-s
     - 2.036 d-s
     - 2.016 d-s
   * - mpg
     - 2.018 d-g
     - 1.875 d-g
     - 1.824 d-g
     - 2.201 d-g
     - 2.164 d-g
     - 2.002 d-g
     - 2.034 d-g
   * - mnpg
     - 2.021 g-s
     - 1.878 g-s
     - 1.830 g-s
     - 2.203 g-s
     - 2.174 g-s
     - 2.005 g-s
     - 2.038 g-s
   * - mtrk
     - 1.749 d-g
     - 1.635 d-g
     - 1.620 d-g
     - 1.913 d-g
     - 1.845 d-g
     - 1.758 d-g
     - 1.745 d-g
   * - mbot
     - 1.819 d-g
     - 1.649 d-g
     - 1.634 d-g
     - 2.001 d-g
     - 1.980 d-g
     - 1.821 d-g
     - 1.819 d-g
   * - mcas
     - 2.607 d-b
     - 2.451 d-b
     - 2.437 d-b
     - 2.764 d-b
     - 2.741 d-b
     - 2.607 d-b
     - 2.606 d-b
   * - mdis
     - 1.800 d-g
     - 1.620 d-g
     - 1.620 d-g
     - 1.980 d-g
     - 1.980 d-g
     - 1.800 d-g
     - 1.800 d-g
   * - cb
     - 1.812
     - 1.629
     - 1.631
     - 1.993
     - 1.996
     - 1.812
     - 1.812
   * - switch
     - 1.738 g-s
     - 1.604 g-b
     - 1.599 g-s
     - 1.866 g-s
     - 1.858 g-s
     - 1.736 g-s
     - 1.740 g-s
   * - limit
     - 1.890
     - 1.701
     - 1.701
     - 2.079
     - 2.079
     - 1.890
     - 1.890

The schematic fails the check at every corner, on five devices. The cascode mcas holds the boosted line on its drain while its bulk is on vss, so its drain-to-bulk junction carries the whole line, 2.44 to 2.76 V, through every phase. The other four exceed the limit by 0.09 to 0.18 V for a fraction of a nanosecond on each rising edge of clk, in every cycle from the first. On that edge the bottom plate bot floats, because clkb has already turned mbot off and the line has not yet turned mtrk on. mnpg empties pg into bot, which lifts bot and, through Cb, top above VDD while the line is still at vss, so mpre and mpass see top against the line. mpass then shares top's charge with the line, top falls, and bot swings 0.19 to 0.26 V below vss, where mnpg and mpg see clk against pg and bot. The switch, mtrk, mbot, mdis and Cb stay within the limit.

The overload cases of the run `python -m clamp_sizer.checks.booster build/netlist/boot1.spice --overload --workers 4` of 2026-12-20 are listed below. The levels lie 4 to 13 mV above those of the normal case. The devices of the cell change by less than 20 mV, except mcas, which falls with track, and mtrk, which rises to at most 1.948 V at ff_hot, within its limit. The switch's gate-to-source voltage, its gate against the held plate, rises past the limit at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - least level, overload_low (V)
     - switch g-s, overload_low (V)
     - least level, overload_high (V)
     - switch g-s, overload_high (V)
   * - tt
     - 1.6080
     - 1.971
     - 1.6034
     - 2.210
   * - ss_cold
     - 1.4735
     - 1.829
     - 1.4694
     - 2.067
   * - ss_hot
     - 1.4662
     - 1.835
     - 1.4621
     - 2.076
   * - ff_cold
     - 1.7403
     - 2.099
     - 1.7350
     - 2.336
   * - ff_hot
     - 1.7297
     - 2.097
     - 1.7245
     - 2.336
   * - sf
     - 1.6075
     - 1.966
     - 1.6028
     - 2.203
   * - fs
     - 1.6091
     - 1.975
     - 1.6046
     - 2.215

The cell lifts the line about one supply above track, but the switch closes onto a held plate 0.39 or 0.65 V below track. Until the plate has charged, the gate stands that much further above the plate than above track. A line that kept the switch's gate to plate within VDD plus 5 % with the plate 0.65 V below track would leave at most 1.05 V of boost at ss_cold, against the 1.40 V limit. The bench holds track with an ideal source. In the integrator the OTA input is not held when the switch closes, and the stress check of the integrator, with the OTA in place, judges this state.

The extracted netlist is checked with `--extracted build/extracted/boot1.spice`, which `signoff extract signoff/integrator1.toml boot1` writes once boot1 is listed with its layout in the sign-off configuration. No layout of boot1 existed for the runs of this section. The pytest case test_extracted_form_skips_parasitics_and_keeps_the_mim shows that the check reads a netlist in Magic's extracted form, with flat devices, unnamed nets and parasitic capacitors.

One corner's ngspice run took 0.89 s of CPU at ss_cold, 1.06 s at ff_hot and 1.47 s at tt. The whole command for one corner took 4.5 to 4.9 s of CPU and 2.2 to 2.6 s of wall time, most of it in importing the package. The seven corners of the normal case ran one at a time in 6.7 s of wall time.

5. Open items
-------------

boot1 does not meet the stress limit yet, on the schematic or on the extracted cell, so it is not ready for the integrator. The causes and the changes they point to are listed below. Neither change was built in this edition.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - failing case
     - direction of the fix
   * - mcas holds the boosted line on its drain over a bulk on vss, 2.44 to 2.76 V drain to bulk in every phase.
     - An NMOS with a terminal on the boosted line needs an isolated p-well. mcas in a deep n-well with its bulk on bot, and mdis returned to bot instead of vss, keeps every pair of mcas within about one supply.
   * - On each rising clk edge bot floats, pg empties into it and the share of top's charge with the line pulls bot and pg 0.19 to 0.26 V below vss, so mpre, mpass, mpg and mnpg exceed the limit by 0.09 to 0.18 V for under a nanosecond.
     - bot must be held until mtrk takes it. Releasing mbot after the line has risen, from a delayed phase of the integrator's clock generator or from within the cell, is the next step. Larger Cb, a wider mtrk, a longer mnpg and slower edges did not remove it in the probes of the booster check's run.
   * - In the overload cases the switch closes onto a held plate 0.39 or 0.65 V below track, and its gate stands 1.83 to 2.34 V above that plate.
     - The integrator's stress check, with the OTA in place of the ideal track source, judges this state. A lower lift cannot keep 1.40 V of level at ss_cold and this limit together.
   * - On the extracted cell the level at ss_cold is 1.4068 V, 7 mV above 1.40 V, because the 13.8 fF of wiring load the line.
     - A larger Cb, once the stress faults are repaired.

The run `python -m clamp_sizer.checks.booster build/netlist/boot1.spice --extracted build/extracted/boot1.spice` of 2026-12-20, after `signoff extract signoff/integrator1.toml boot1`, failed all 14 runs on the stress limit. On the extracted cell the least level was 1.4068 V at ss_cold and 1.4004 V at ss_hot, the droop at most 0.70 mV at ff_hot, and the largest pin voltage 2.708 V, the drain to bulk of mcas at ff_cold. The pytest case test_schematic_passes_at_ss_cold holds this miss as a listed one.
