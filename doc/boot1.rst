boot1 datasheet
===============

1. Function
-----------

boot1 lifts the gate line of the critical switches of one phase of integrator1 about one supply above vcm while the phase is high, so that the switches' gate-to-source voltage is nearly VDD at every corner. integrator1 holds one boot1 a phase, two in all. The boot1 of the CDS switches takes p1 as clk and p1b, the exact complement of p1, as clkb. The boot1 of the Cint switches takes p2 and p2b. Both lift their gate lines from vcm, which is tied to their track port, and each line drives the critical switches of both sides, so the two sides see the same gate edge.

This form replaces one boot1 for each critical switch, referred to the switch's own summing node and clocked with the other phase on clkb. The per-side boosters left integrator1 a residual offset of 367 µV at 3σ over the Monte Carlo, against the limit of 50 µV (design review, row B9). The shared boosters left 47.84 µV in the `signoff run signoff/integrator1.toml` of 2026-12-20 on the shared boosters, a low draw, and the offset_mc row is still missed on the schematic.

The cell holds a bootstrap capacitor Cb between its top plate top and its bottom plate bot. While clk is high, mnpg takes the gate pg of the pass device mpass down to bot, mpass joins top to the gate line, and mtrk lifts bot to track. The line then rides Cb's charge above track. clk falls as clkb rises. mpg lifts pg to vdd, which turns mpass off and mlow on, and mlow joins the line to bot while mbot grounds bot. The line follows bot to vss, so the switches open, and mpre returns top to vdd. When clk rises again, mbot turns off as clkb falls.

The turn-off keeps every device within one supply. The line falls no lower than bot while bot falls, so mpre's gate never stands more than Cb's voltage below top. mlow and mbot in series form the cascoded pull-down of the line, with mlow's gate on pg, which is at vdd while the line is low. mlow, mtrk and mnpg sit in a p-well isolated by a deep n-well and tied to bot, so their junctions never see the line's 2.7 V against vss. The n-well of mpre and mpass is on top, the highest node of the cell, and also forms the ring of the isolated p-well. A second capacitor cbot holds bot against vss while the line takes its charge from Cb on the rising edge of clk.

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
     - high while the switches conduct, p1 or p2 in integrator1
   * - clkb
     - in
     - the exact complement of clk, p1b or p2b in integrator1
   * - track
     - in
     - the level that the gate line is lifted from, vcm in integrator1
   * - gate
     - out
     - the boosted gate line of the critical switches of one phase on both sides
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

The clock edges at clk and clkb must not be faster than a 0.5 ns ramp, the edge at which the cell is judged (section 4). clkb is the exact complement of clk, in the bench as in integrator1, and there is no non-overlap between them.

3. Sizes and layout
-------------------

The devices come from clamp_sizer/booster.py. The capacitors come from the sizer, which takes the least Cb on a 5 fF grid whose model level reaches 90 % of VDD with the gates of the two switches on the line and 11 fF for the cell's own load on the line and the top node. cbot is a quarter of Cb. In the `make build` of 2026-12-20 on the shared boosters Cb was 145 fF, drawn as a square cap_mim_m3_1 of 8.39 µm, and cbot 36.25 fF of 4.20 µm. The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 20 10 10 32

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
     - 0.15
     - joins the top plate to the gate line
   * - mpg
     - pfet_01v8
     - pg, clk, vdd, vdd
     - 0.42
     - 0.15
     - turns mpass off while clk is low
   * - mnpg
     - nfet_01v8_lvt
     - pg, clk, bot, bot
     - 0.42
     - 0.15
     - turns mpass on while clk is high
   * - mlow
     - nfet_01v8_lvt
     - gate, pg, bot, bot
     - 0.42
     - 0.35
     - takes the line to bot when clk falls
   * - mtrk
     - nfet_01v8
     - bot, gate, track, bot
     - 0.42
     - 0.35
     - lifts the bottom plate to track
   * - mbot
     - nfet_01v8
     - bot, clkb, vss, vss
     - 0.42
     - 0.35
     - grounds the bottom plate
   * - cb
     - cap_mim_m3_1
     - top, bot
     - 8.39
     - 8.39
     - bootstrap capacitor, 145 fF
   * - cbot
     - cap_mim_m3_1
     - bot, vss
     - 4.20
     - 4.20
     - holds the bottom plate, 36.25 fF

mpass, mpg and mnpg have the kit's shortest gate, which keeps their channel charge as small as the kit allows. The rising clk edge pushes that charge onto the line and pg, where it sets the cell's tightest stress margin (section 4). mpre and mlow keep 0.35 µm, because their leakage droops the boosted line over a phase.

The layout is drawn by clamp_sizer/layout/boot1.py in batch Magic with the kit's device generators. mnpg, mlow and mtrk stand in a row in the isolated p-well, a hole in the top n-well over a deep n-well, with the p-tap of bot at the left of the hole. The ring runs 1.03 µm inside and 0.40 µm outside the deep n-well's edge. Metal1 lanes between the devices carry pg and the gate line up to mpass and mpre, which sit above the deep n-well in the ring's n-well. mpg has its own n-well on vdd, 4.50 µm from the deep n-well, and mbot stands in the substrate between the two wells. Cb and cbot sit right of the wells, with the bottom plate of Cb joined to the top plate of cbot in metal4. A ground rail on a p-tap runs under the whole cell and a supply rail over the top n-well. Every port is a labelled metal1 pin in the top cell.

In the `signoff run signoff/integrator1.toml` of 2026-12-20 on the shared boosters the cell passed DRC in the KLayout deck and in Magic's full rules, and LVS matched 9 devices and 6 ports. Its extraction held 28.76 fF of wiring, and its bounding box is 31.59 by 10.08 µm, 318.4 µm². The extraction puts 7.0 fF between top and vss, most of it the ring's n-well and the deep n-well, and 8.1 fF between top and bot, which adds to Cb.

4. Booster check
----------------

The booster check runs boot1 with the two critical switches of one phase on its gate line over four clock cycles at every corner of the locked limits. It reads the level of the boosted gate line above track, its droop over a phase, the time that xsw takes to open, and the largest voltage across any two pins of every device of the cell and of the switches. The command is `python -m clamp_sizer.checks.booster NETLIST [--extracted NETLIST] [--overload] [--edge NS]`, and its last line is `booster: PASS` or `booster: FAIL` with the count of failed runs. It exits with 0 only on PASS. `make booster`, a step of `make test`, runs it on the schematic and on the extracted cell in the normal case.

The bench is benches/booster.sp. Its parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - part
     - value
   * - clk
     - 0 to VDD, high for 0.4 of a period of 1/fs and first rising at 0.1 of it, 200 ns of 500 ns and 50 ns at fs = 2 MHz, ramps of 0.5 ns
   * - clkb
     - the complement of clk, falling as clk rises and rising as clk falls, ramps as clk
   * - switches
     - xsw and xtwin, each an nfet_01v8_lvt W/L = 0.84/0.35 with its gate on gate, its drain on the summing node sum, its source on its own held plate and its bulk on vss
   * - held plates
     - held for xsw and twin for xtwin, 3.709 pF each, the size of Cint, each set back to the case's level through an ideal 100 Ω switch while clkb is high
   * - track
     - ideal source at the case's lift, vcm
   * - summing node
     - ideal source at the case's level on sum
   * - run
     - 4 cycles, reltol 1e-5, time step at most 0.5 ns, waveforms written as an ngspice raw file

The devices are read from the cell's subcircuit in the netlist, each transistor with its drain, gate, source and bulk and each MiM capacitor with its two plates, so a device added to the cell is judged without a change to the check. Parasitic capacitors and resistors of an extracted netlist are wiring and are not judged. The cases of the check are listed below at the vcm of 0.9 V. track is at vcm in every case, the other levels keep their distance from vcm when the bench parameters give another, and the two overload cases are run with `--overload`.

.. list-table::
   :header-rows: 1
   :widths: 20 13 17 14 36

   * - case
     - track (V)
     - summing node (V)
     - held plate (V)
     - use
   * - normal
     - 0.900
     - 0.900
     - 0.750
     - OTA input at vcm, Cint's left plate at the largest normal state of 0.15 V a side
   * - overload_low
     - 0.900
     - 0.540
     - 0.147
     - OTA input at the low end of its overload range, left plate at vcm - S
   * - overload_high
     - 0.900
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
   * - open
     - slowest time over the phases from clk's fall through half of VDD to the gate of xsw falling below its lower terminal plus the threshold that the kit's model reports
   * - device maximum
     - largest voltage across any two pins of the device over the whole run

The check passes when every device stays within the corner's VDD plus 5 % at every instant of the run, when the least level at ss_cold is at least 1.40 V, and when xsw opens within 10 ns at every corner. The 10 ns are the delay of p1d and p2d after p1 and p2 in integrator1, so the switches open before the outer plates of Cs. Gate to bulk of an NMOS whose gate is on the boosted line, the two switches and mtrk, is excepted at the instants when it conducts, that is when its gate is above the lower of its drain and source by more than the threshold that the kit's model reports at that instant. A run that ngspice does not finish, a missing or truncated raw file, a missing vector or a value that is not finite fails the run.

The `make booster` of 2026-12-20 on the shared boosters ran `python -m clamp_sizer.checks.booster build/netlist/boot1.spice --extracted build/extracted/boot1.spice --folder build/booster --workers 7`, after the sizing and build that it runs first and `signoff extract signoff/integrator1.toml boot1`, and printed `booster: PASS`. Its levels are listed below, with the sizer's model VDD·Cb/(Cb + 2·Cgate + Cline) at Cb = 145 fF, Cgate = 2.45 fF and Cline = 11 fF.

.. list-table::
   :header-rows: 1
   :widths: 11 8 11 11 11 11 11 11 15

   * - corner
     - VDD (V)
     - least, schematic (V)
     - droop, schematic (mV)
     - first, schematic (V)
     - least, extracted (V)
     - droop, extracted (mV)
     - first, extracted (V)
     - sizer's level (V)
   * - tt
     - 1.80
     - 1.7063
     - 0.00
     - 1.7063
     - 1.6569
     - 0.00
     - 1.6569
     - 1.6222
   * - ss_cold
     - 1.62
     - 1.5499
     - 0.00
     - 1.5500
     - 1.5048
     - 0.00
     - 1.5048
     - 1.4600
   * - ss_hot
     - 1.62
     - 1.5443
     - 0.02
     - 1.5443
     - 1.4996
     - 0.02
     - 1.4996
     - 1.4600
   * - ff_cold
     - 1.98
     - 1.8620
     - 0.00
     - 1.8620
     - 1.8078
     - 0.00
     - 1.8078
     - 1.7844
   * - ff_hot
     - 1.98
     - 1.8501
     - 0.14
     - 1.8501
     - 1.7964
     - 0.12
     - 1.7965
     - 1.7844
   * - sf
     - 1.80
     - 1.7061
     - 0.00
     - 1.7061
     - 1.6572
     - 0.00
     - 1.6573
     - 1.6222
   * - fs
     - 1.80
     - 1.7064
     - 0.00
     - 1.7064
     - 1.6567
     - 0.00
     - 1.6567
     - 1.6222

The level meets its limit. The least level at ss_cold is 1.5499 V on the schematic and 1.5048 V on the extracted cell, 105 mV above 1.40 V, and the first phase after the clocks start reaches the settled level within 0.1 mV at every corner. The droop is at most 0.14 mV over a phase, at ff_hot. The wiring and wells of the extracted cell take 45 mV of the level at ss_cold. The sizer's model lies below the extracted level at every corner, by 45 mV at ss_cold. The sizer takes the switch's Ron at the schematic's level, 1.550 V at ss_cold and 1.544 V at ss_hot in the `make build` of 2026-12-20 on the shared boosters, so that Ron is optimistic by the level that the extraction loses (design review, row B7).

The opening of xsw after the fall of clk in the same run is listed below. It is slowest at ss_hot, 0.79 ns on the schematic and 0.91 ns on the extracted cell, well within the 10 ns that p1d and p2d leave in integrator1.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - corner
     - open, schematic (ns)
     - open, extracted (ns)
   * - tt
     - 0.42
     - 0.50
   * - ss_cold
     - 0.64
     - 0.75
   * - ss_hot
     - 0.79
     - 0.91
   * - ff_cold
     - 0.27
     - 0.33
   * - ff_hot
     - 0.34
     - 0.38
   * - sf
     - 0.41
     - 0.48
   * - fs
     - 0.44
     - 0.53

The pytest case test_level_against_the_charge_share compares the start level at tt with VDD·Cb/(Cb + Cload). Cb is the drawn 145.86 fF, and Cload is 7.17 fF, the gate areas of the two switches, of mtrk and of mpass at an oxide capacitance of 8.32 fF/µm². The boosted line takes its charge into these four channels, which all sit at track in the normal case. The hand value is 1.7157 V against the start of 1.7058 V on the schematic at tt in the `make booster` of 2026-12-20 on the shared boosters, a ratio of 1.0058, and the case holds it within 5 %.

The largest voltage across two pins of each device in the same run is listed below, with the pins that carry it. The extracted names are those of Magic's netlist, x0 for mnpg, x1 for mtrk, x2 for mlow, x3 for cbot, x4 for mpg, x5 for mpre, x6 for cb, x7 for mpass and x8 for mbot. Magic's netlist names the drain and source of x1 and x5 the other way round from the schematic, so the extracted g-s of mpre is the schematic's d-g.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 12

   * - device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - mpre
     - 1.839 d-g
     - 1.686 d-g
     - 1.660 d-g
     - 2.011 d-g
     - 1.995 d-g
     - 1.837 d-g
     - 1.836 d-g
   * - mpass
     - 1.839 d-s
     - 1.686 d-s
     - 1.660 d-s
     - 2.011 d-s
     - 1.995 d-s
     - 1.837 d-s
     - 1.836 d-s
   * - mpg
     - 1.834 d-s
     - 1.652 d-s
     - 1.643 d-s
     - 2.015 d-s
     - 1.980 d-g
     - 1.835 d-s
     - 1.831 d-s
   * - mnpg
     - 1.821 d-s
     - 1.662 d-s
     - 1.645 d-s
     - 1.999 d-s
     - 1.996 d-s
     - 1.821 d-s
     - 1.823 d-s
   * - mlow
     - 1.821 g-s
     - 1.662 g-s
     - 1.645 g-s
     - 1.999 g-s
     - 1.996 g-s
     - 1.821 g-s
     - 1.823 g-s
   * - mtrk
     - 1.752 d-g
     - 1.641 d-g
     - 1.581 d-g
     - 1.909 d-g
     - 1.877 d-g
     - 1.762 d-g
     - 1.742 d-g
   * - mbot
     - 1.800 g-s
     - 1.620 d-g
     - 1.620 g-s
     - 1.980 d-g
     - 1.980 g-s
     - 1.800 g-s
     - 1.800 g-s
   * - cb
     - 1.800
     - 1.620
     - 1.620
     - 1.980
     - 1.978
     - 1.800
     - 1.800
   * - cbot
     - 0.900
     - 0.900
     - 0.900
     - 0.900
     - 0.900
     - 0.900
     - 0.900
   * - xsw, xtwin
     - 1.830 g-s
     - 1.671 g-s
     - 1.666 g-s
     - 1.987 g-s
     - 1.976 g-s
     - 1.829 g-s
     - 1.830 g-s
   * - extracted, worst device
     - 1.833 mpre
     - 1.685 mpre
     - 1.659 mpre
     - 2.007 mpre
     - 2.001 mnpg
     - 1.841 mpre
     - 1.830 mpre
   * - limit
     - 1.890
     - 1.701
     - 1.701
     - 2.079
     - 2.079
     - 1.890
     - 1.890

Every device stays within the limit at every corner, on the schematic and on the extracted cell. The margin is thinnest at ss_cold, 15 mV on the schematic and 16 mV on the extracted cell, for mpre's drain to gate, top against the line, on the rising edge of clk. There pg falls, the channel of mpass forms and draws charge from the line, and pg's charge lifts bot and top a little. The switches' own gate to source, against the held plates 0.15 V below the summing node, is the worst figure of the schematic at ss_hot and comes within 35 mV of the limit there.

The overload cases hold the summing node at 0.54 or 0.80 V and the held plates at 0.147 V, while track stays at vcm. In the run `python -m clamp_sizer.checks.booster build/netlist/boot1.spice --overload --workers 8` of 2026-12-20 on the shared boosters, the devices of the cell stayed within their limit in these cases, and the switches' gate to source against the held plate passed it at every corner, with 2.18 to 2.54 V (design review, row B4). In integrator1 the stress check of the integrator, with the OTA in place, judges the overload (design review, row B10).

The cell is judged with 0.5 ns clock ramps. A run with `--edge 0.2` at ss_cold of 2026-12-20 on the shared boosters failed on mpre's drain to gate with 1.710 V, 9 mV past the limit (design review, row B5). The pytest case test_faster_edge_raises_the_stress_at_ss_cold holds that a 0.2 ns edge raises the worst figure at ss_cold by more than 20 mV, which shows that the edge reaches the circuit.

That run did not record the time of the check apart from the sizing, build and extraction that `make booster` runs before it.

5. Open items
-------------

The items below are open for boot1. None of them fails the cell's check in the normal case.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - item
     - state
   * - In the overload cases the summing node sits at 0.54 or 0.80 V while the line is lifted from vcm, and the switches close onto held plates at 0.147 V. Their gate to source then passes the limit at every corner.
     - The integrator's stress check, with the OTA in place of the ideal sources, judges this state (design review, rows B4 and B10). A lower lift cannot keep 1.40 V of level at ss_cold and this limit together.
   * - The cell is judged with 0.5 ns clock ramps. With 0.2 ns ramps mpre passes its limit at ss_cold by 9 mV.
     - integrator1's clock inputs must keep their edges at 0.5 ns or slower, and its benches must drive them so (design review, row B5).
   * - The stress margin at ss_cold is 15 mV on the schematic and 16 mV on the extracted cell.
     - Met. The level has 105 mV of margin on the extracted cell, which a smaller Cb would trade for stress margin on the switches but not on mpre.
   * - The route of each gate line between the two sides of integrator1 is not drawn, and neither the sizer's Cline nor the check counts its load.
     - Open until the integrator's layout exists. The extracted level has 105 mV of margin at ss_cold.
   * - The cell is 318.4 µm², with 4.5 µm between the deep n-well and mpg's well and the two MiMs side by side.
     - The area model carries it. A folded floorplan with cbot beside the wells would be smaller, and is not drawn.
   * - The check starts from the clocks already running and does not cover power-up, and the level is judged at ss_cold only.
     - The other corners' levels are reported above.
