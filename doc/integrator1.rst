integrator1 datasheet
=====================

1. Scope
--------

The first integrator is specified by the locked limits of integrator1 and planned in the project's architecture document. Its OTA, ota1, and the bootstrap cell of its critical switches, boot1, are built and drawn as cells of their own, and the sizer chooses the integrator's switches and capacitors. The integrator's schematic and its settle, offset and noise benches are built, and its layout is not. This datasheet gives the sizing of the whole integrator, the rules that its ports, switches and benches follow, the sizing equations, the schematic and the figures of its benches on the schematic. The figures of sections 3 and 4 come from `clamp-sizer size specs/integrator1.toml` as the last `make build` of 2026-12-20 ran it, which is called the sizing run below.

2. Ports
--------

The outputs outp and outn are taken from the OTA side of the Cint switches, not from the right plates of Cint. A next stage with bottom-plate sampling opens its input switches on p2d, after the Cint switches have opened on p2. Its channel charge then lands on the OTA output, which is driven, and not on a floating Cint plate, where it would stay as integrated error that CDS does not cancel.

The settling figures hold for a plain 0.3 pF on each output and for a next stage of 0.3 pF a side whose plates are returned to vcm through transmission gates. A far plate returned by a single nMOS, as in the offset bench, hardly conducts at 1.62 V and misses the settling row at ss_cold.

The offset bench loads the outputs with the next stage's clocked input switches and sampling capacitors, switched on p2 and p2d, so that offset and offset_mc see this charge.

3. Switches
-----------

3.1 Critical switches
~~~~~~~~~~~~~~~~~~~~~

The CDS feedback switch and the Cint switch open onto nodes that hold integrated charge, so their charge mismatch enters the offset directly. The Cint switch sits on Cint's left plate, at the OTA input. For these two positions per side the sizer tries the candidates below, solves Cs for each from the noise and offset budgets, sizes the DAC and input gates and the OTA for the resulting load, and keeps the candidate with the least integrator area that meets every budget. The table gives the sizing run's outcome for each candidate.

.. list-table::
   :header-rows: 1
   :widths: 30 8 12 12 8 10 20

   * - candidate
     - Cs (units)
     - Ron at ss_hot (kΩ)
     - σ of two switches (aC)
     - tail units
     - area (µm²)
     - outcome
   * - lvt transmission gate 0.42 + 0.84 / 0.35
     - 19
     - 16.76
     - 36.88
     - none
     - none
     - refused: the series switches take R·Cs = 108.9 ns, more than the whole 17.98 ns of τ
   * - boosted nfet_01v8_lvt 0.42/0.35
     - 7
     - 8.56
     - 12.31
     - none
     - none
     - refused: no input pair within the input parasitic reaches more than 98 % of the gm need at ss_hot
   * - boosted nfet_01v8_lvt 0.84/0.35
     - 9
     - 3.70
     - 17.41
     - 22
     - 15048
     - chosen, least area
   * - boosted nfet_01v8_lvt 1.68/0.35
     - 13
     - 1.72
     - 24.63
     - none
     - none
     - refused: slewing takes 20.9 ns at tt, over the 20 ns slew share
   * - boosted nfet_01v8 0.42/0.15
     - 11
     - 5.25
     - 20.56
     - none
     - none
     - refused: the pair reaches at most 84 % of the gm need at ss_hot

The Cs counts of the refused candidates are their offset needs, 3·√2·σ / 40.25 µV in units of 206.0 fF, rounded up, and the noise need of 6 units where it is larger. The sizing run prints Ron and σ for the chosen candidate and the reason each candidate lost. The Ron and σ of the refused candidates come from a probe of 2026-12-20 that measured each candidate's switch figures as the sizer does, with the level of the boot1 schematic driving one switch, before the boosters were shared. That probe gave the chosen switch 3.65 kΩ at ss_hot, against 3.70 kΩ in the sizing run. The boosted switches lose mostly at ss_hot, where the kit's lvt NMOS has 1.9 times its ss_cold resistance at the same gate drive (8.56 kΩ against 4.61 kΩ for the minimum device).

The boosted switches of one phase share a booster cell, boot1, which lifts their gates to a level above vcm. The sizer sizes the booster capacitor Cb with a model, VDD·Cb/(Cb + 2·Cgate + Cline) with Cline = 11 fF, as the least Cb on a 5 fF grid that gives 90 % of VDD. Cline stands for the gates and drains of boot1 on the line and for 9.1 fF of wiring and the n-well of the top node, from the extraction of the drawn boot1 of 125 fF. The route of the line between the two sides is not drawn yet and is not in Cline. The sizer then runs the boot1 schematic with that Cb driving two of the candidate switches at ss_cold and ss_hot, and takes the level it reaches at the end of a phase for the switch's Ron. The chosen switch has Cgate = 2.45 fF and Cb = 145 fF, and its gate sits 1.550 V above its source at ss_cold and 1.544 V at ss_hot on the boot1 schematic, against 1.460 V at 1.62 V in the model. The mean charge at ff_hot is taken with the model's level of 1.784 V. The boot1 datasheet gives the cell.

3.2 Transmission gates
~~~~~~~~~~~~~~~~~~~~~~

The input and DAC switches carry no integrated charge and are lvt transmission gates with a PMOS twice as wide as the NMOS, at L = 0.35 µm. Each is the narrowest of a list of widths whose largest Ron over its signal range, times Cs at ss_cold and at ss_hot with high MiM, is at most settling.gate_share (10 %) of τ. The input gate's range is vcm ± 0.5625 V and the DAC gate's range is 0.3 V to 1.5 V, whose worst level is 0.9 V at mid-scale. In the sizing run both came out at 12.6 + 25.2 µm, with 0.80 kΩ at ss_cold and 0.48 kΩ at ss_hot.

3.3 Switch figures
~~~~~~~~~~~~~~~~~~

The figures of the chosen switches in the sizing run are listed below. Ron is the largest over five levels of the signal range, from the slope of the current 5 mV either side of each level. The charge is the mean that lands on a held 2 pF at ff_hot when the switch opens, and σ is that of the charge difference of two switches at tt, from the threshold term that the kit's _mm sections switch on with MC_MM_SWITCH.

.. list-table::
   :header-rows: 1
   :widths: 16 34 12 12 13 13

   * - position
     - switch
     - Ron at ss_cold (kΩ)
     - Ron at ss_hot (kΩ)
     - mean charge at ff_hot (aC)
     - σ of two switches at tt (aC)
   * - CDS and Cint
     - boosted nfet_01v8_lvt 0.84/0.35
     - 2.03
     - 3.70
     - -1860
     - 17.41
   * - input, DAC
     - lvt gate 12.6 + 25.2 / 0.35
     - 0.80
     - 0.48
     - 1788
     - 201.97

Each figure kind is compared once with a second simulation or a hand value. The pytest case test_ron_against_a_step_response compares the boosted switch's Ron at ss_hot at 0.9 V with the time constant of a 10 mV step through it into 20 pF, within 5 %. The case test_charge_sigma_against_monte_carlo holds σ against the charge difference of two switches over 30 fixed seeds of the tt_mm section, within a factor of 1.5 either way. The case itself runs the chosen 0.84/0.35 switch. A probe of 2026-12-20 with the same two-switch deck and the same 30 seeds, run for three other kinds, gave 10.99 aC against the model's 12.31 aC for the minimum boosted switch, 21.48 aC against 20.56 aC for the boosted nfet_01v8, and 36.33 aC against 36.88 aC for the minimum transmission gate. The kit's threshold term of nfet_01v8 carries a geometry factor of 4.15 at 0.42/0.15, which the model reads from the device's delvto, and test_threshold_sigma_against_hand_values holds the model to the kit's numbers.

The mean charge of the boosted switch is large because its gate falls by 1.8 V to 2.7 V through the overlap capacitance. It is equal on both sides and moves only the common mode, which the CMFB of integrator1 must absorb.

4. Sizing
---------

In the sizing run the offset budget set Cs at 9 units of 206.0 fF (1.854 pF per side), above the noise need of 6 units, and Cint at 18 units. The noise is 5.70 µV at ff_hot against the 7.2 µV that the target less its margin allows, and the offset is 41.10 µV at 3σ. The series switches take R·Cs of 5.97 ns at ss_cold and 8.79 ns at ss_hot, both with high MiM, out of τ = 17.98 ns. The OTA then needs 354.9 µS at ss_hot, which 22 tail units of 2 µA give, and the supply current is 52.0 µA. The sizes of ota1 are in the ota1 datasheet.

The sizing table ends with the supply of ota1 beside the integrator's own bias branch, the vbref diode in series with its mirror, and their sum. The sizer holds that sum to the 60 µA of the supply row, as the architecture document, section 4.2, asks, and refuses a design that passes it. The branches of the run `make build` of 2026-12-21 with the cut branch, whose other figures are those of the sizing run, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - branch
     - current (µA)
     - devices
   * - ota1
     - 52.00
     - the OTA with the 2 µA of its ibias input
   * - vbref branch
     - 2.00
     - mpref, pfet_01v8 3.51/1.00 µm, fed by mbias_out, nfet_01v8 4.00/1.00 µm
   * - total
     - 54.00
     - against at most 60 µA

Until 2026-12-21 the vbref diode was one finger of the sources, 3.83/0.35 µm, at 12.78 µA, and the OTA and its reference took 64.78 µA (design review, section 5, row I6). The design file writes the sum as total_ua under `[bias]`.

The area model gives 15048 µm² for the integrator, against the 30000 µm² of the area row. Of that, the MiM array of Cs, Cint and the CMFB units with its dummy ring takes 12544 µm², the two boosters 637 µm², ota1 1263 µm² and the switches 604 µm². The model scales the sum of W·(L + 0.58 µm) over the devices by 4.2, the ratio of the drawn ota1 of 17 tail units (1065.4 µm² in the sign-off run of 2026-12-20 before this sizing) to that sum, and takes each booster as its Cb with a 1.2 µm gap and 226.5 µm² for the rest of the cell. That rest is the drawn boot1 of 318.4 µm² in the sign-off run of 2026-12-20 on the 145 fF booster less its Cb of side 8.39 µm with the gap, and it holds the devices, the isolated p-well with its ring, the vdd well at the deep n-well spacing and cbot. The area model is an estimate until the integrator layout exists.

The plan expected noise to set Cs near 6 units, R·Cs of the critical switch below 10 ns at ss_cold and an OTA of about 25 µA. The sizing run differs for three reasons. First, the kit's boosted lvt switch has 8.56 kΩ at ss_hot, not the 4.3 kΩ over all corners that the plan's probe gave, and the minimum switch then leaves the OTA too little of τ. Second, the state term shrinks τ from 21.05 ns to 17.98 ns. Third, the kit's mismatch model gives the wider 0.84 µm switch 17.41 aC, which needs 9 units for the offset budget. The critical switch's R·Cs at ss_cold with high MiM is 4.28 ns, below the 10 ns that the plan expected. No limit of the specification was eased.

The sizer keeps the switch figures and the boot1 levels that it measures in build/switches/, each under a key that hashes its deck, the files the deck reads and the ngspice version, so that a second run measures them no more. The run `taskset -c 2,3 clamp-sizer size specs/integrator1.toml --workers 2` of 2026-12-21, timed with GNU time, twice on a build folder that held only build/gmid, took 40.7 s of wall time the first time and 13.4 s the second, with 37.9 s and 12.3 s of user time, on this machine while other runs shared its cores. Both printed the same sizing table.

5. Benches
----------

The benches take vcm, ibias, the next stage's load, Cs/Cint, the state, the worst residue, the DAC range, the settling window and error and the clock timing from build/netlist/bench_parameters.spice, which `clamp-sizer build` writes from the specification file that the design file names. Each deck reads it with `.include $ROOT/build/netlist/bench_parameters.spice`, and the stress check, the booster check and the noise bench put the file's own path in that line, so a specification with another vcm or fs is simulated as written.

The settle bench prints error_pct as 100 ``|v(200 ns) - v(settled)| / |settled step|``. The settled step is the change of the output caused by the residue alone and excludes the stored state, so a larger stored state cannot make the row easier. A settled step that is off Cs/Cint times the residue prints a failing figure.

The settle bench runs three cases, with the DAC at the top, the middle and the bottom of its range. In each, Cint's left plates start with the largest state of integrator.state_swing (0.3 V differential) and the sign of the coming step. The first cycle trims the CMFB and rebuilds that state on the outputs with no residue, and the second carries the worst residue of 225 mV differential. The figure is read 200 ns into the second integration phase. The settled step must lie within 2 % of Cs/Cint times the residue, 112.5 mV, or the bench prints 100 %. The bench also prints step_mv, which shows that the step reached the outputs.

The bench prints the sampling error of the second p1 as sample_pct, 100 ``|Vcs(p1) - Vcs,settled| / |Vcs,settled - Vcs(p2)|``. Vcs is the differential voltage across Cs, outer plate less summing node, read 0.5 ns before the second p1 falls, and Vcs(p2) is read at the end of the second p2. A fully settled p1 would leave the input less the summing nodes' settled difference on Cs, and that difference is taken at the end of the first p1, which starts from settled plates and has only the OTA's offset to settle. The bench also prints sample_mv, the step on Cs, Vcs(p1) - Vcs(p2), which must lie within 2 % of the 225 mV residue. sample_pct is held to the bench parameter error, the settling.error of the specification file, 0.05 %. Past it, or with the step on Cs off, the bench prints an error_pct of 100, so that the settling row catches a sampling error that the step check's 2 % band would let through (design review, section 5, row I4).

tests/test_integrator.py holds the sampling figure on copies of the netlist whose input gates are slowed to 0.42 µm with a longer length, in the mid case at tt, where the error is largest. The figures that the bench printed are listed below. They come from ngspice runs of 2026-12-21 on the tt deck that `signoff sim signoff/integrator1.toml settle --schematic --samples 0 -j 2` wrote that day, with the gates changed in its cell netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - input gates
     - sample_pct, mid case (%)
     - step_mv, mid case
     - error_pct, mid case (%)
   * - 0.42/0.50 µm
     - 0.0392
     - 112.24
     - 0.000089
   * - 0.42/0.53 µm
     - 0.0554
     - 112.22
     - 100
   * - 0.42/1.00 µm
     - 1.101
     - 111.07
     - 100

With 1.00 µm the settled step lies 1.3 % short of 112.5 mV and passes the step check, and the sampling figure fails the case. pytest runs the first two cases and the 0.53 µm case with the limit 1 % either side of its figure. A second run of the 0.53 µm case with p1 held three windows longer leaves the settled charge on Cs, and the bench's figure lies within 0.01 % of the error taken from it, 0.05771 % against 0.05771 % in the pytest run of 2026-12-21. A netlist in which the bench cannot find the outer plates fails the run.

Until 2026-12-21 the bench built the state with two cycles of residue and settled it alone in a third, five cycles a case. In `signoff sim signoff/integrator1.toml settle --schematic --samples 0` runs of that day at tt, ss_hot and ff_cold, the two-cycle form gave the same settled steps within 0.01 mV and errors at the solver's floor, 0.000089 % or 0, as the five-cycle form did. Read 40 ns into the phase at tt, where it is well above the floor, its error was 0.174, 0.826 and 0.172 % in the three cases against 0.175, 0.818 and 0.176 %, within 2.5 %, and the run took 5.3 s of CPU against 15.1 s.

The offset bench loads the outputs with the next stage's input gates on p2d and its 0.3 pF sampling capacitors, whose far plates p2 returns to vcm. One cycle with no residue trims the CMFB, one cycle of +10 mV and one of -10 mV measure the gain per cycle with the offset cancelled, and four cycles of a known residue of 100 µV give the drift. residual_uv is the drift per cycle divided by that gain, minus the known residue. The form with two cycles each for the trim and the gain, used until 2026-12-21, gave residuals within 0.011 µV of this one at tt, ss_hot and ff_cold and on a Monte Carlo sample of 4.51 µV, in runs of that day, in 0.48 of the CPU time.

Both benches start the CMFB and the floating plates at their settled charges with .ic lines, with the cmfb node at vbref from an operating point that the control block runs first, and with the boosters' lines low, which the operating point turns into precharged boosters. In a run of the settle bench of 2026-12-20 at ss_hot without these lines, the cmfb node started near ground, the CMFB took six cycles to settle, and the outputs swung to the rails and left a state of 58 mV.

The noise bench of section 10.2 adds the OTA's flicker noise to vn_uv. The flicker density comes from .noise of the OTA at p1's operating point, the sum of its devices' flicker generators, is shaped by the CDS difference and folded at the sampling rate, and is integrated to the 1 kHz band. The transient sources built with trrandom carry the white part only, because trrandom cannot make a 1/f spectrum. The addition is tested on a case where the flicker density is a hundred times higher.

The vamodel bench prints settle_diff_pct as 100 ``|e_model - e_extracted| / |e_extracted|``. Each e is the settling error at 200 ns relative to that circuit's own settled step, so a model that settles too fast or too slowly fails by the ratio of its error to the circuit's.

6. Sizing equations
-------------------

The sizer, `clamp-sizer size`, evaluates the equations below at every corner of the locked limits. Cs and Cint are whole numbers of MiM units and follow the corner's capacitor skew, while the input parasitic Cp and the next stage's load are held at their nominal values. The symbols are listed first.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - symbol
     - meaning
   * - k, T
     - Boltzmann's constant and the corner temperature in kelvin
   * - OSR
     - oversampling ratio, fs / (2 BW)
   * - Cs, Cint, Cp
     - sampling, integrating and input parasitic capacitance of one side
   * - Ccmfb, Cnext
     - CMFB capacitors and the next stage's sampling load on one output
   * - Cφ1
     - OTA load in unity feedback in φ1, Cs + Cp + Ccmfb
   * - β
     - feedback factor in φ2, Cint / (Cint + Cs + Cp)
   * - CLeff
     - effective load in φ2, Cnext + Ccmfb + Cint (Cs + Cp) / (Cint + Cs + Cp)
   * - γ, nf
     - channel noise coefficient of 2/3, and the OTA noise excess 1 + gm,source / gm,input

The noise of one side in both phases, made differential and reduced to the band, is given below. The CMFB and bias share, the flicker share and the scatter share of the specification file are fixed parts of the noise power. The noise is met when vn is at most the target less its margin.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - term
     - equation
   * - switch kT/C, φ1 and φ2
     - v²sw = 2 kT / Cs
   * - OTA white noise, φ1 and φ2
     - v²ota = γ nf kT (1/Cφ1 + β/CLeff) (1 + Cp/Cs)²
   * - input-referred noise in band
     - vn = √(2 (v²sw + v²ota) / OSR / (1 - shares))

The excess nf is taken from the sized OTA at each corner, as the ratio of the PMOS source gm to the input pair gm at their common current. Before the OTA is sized the sizer takes nf = 2, the case of sources as strong as the pair, and Cs and the OTA are then sized in turn until neither changes. The cascodes and the tail, the filtering of the φ2 switch noise by the OTA bandwidth, the noise of the DAC levels and of vcm, clock jitter and the next stage's noise are left out of the model.

The offset at 3σ is the sum of two parts, each held to its share of the target less its margin. σVth of a device is the threshold term of its delvto in the kit's models, which the _mm sections switch on. nsw = 2 switches per side open onto a node that holds integrated charge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - term
     - equation
   * - charge mismatch of one device
     - σq = ½ Cox W L σVth, with Cox = 3.9 ε0 / tox
   * - difference of two switches
     - σd = √(2 Σ σq²) over the switch's devices
   * - injection offset
     - vinj = 3 √nsw σd / Cs
   * - OTA offset after CDS
     - vota = 3 √2 σVth,pair / A, with A the gain row's minimum

The OTA is in unity feedback in φ1, so every φ2 rebuilds the stored state S as well as the step. The settling need at each corner is set by the linear share of the window, and the resistance R of the switches in series with Cs in φ2 (the Cint switch and the DAC gate) takes its R·Cs out of τ. For the corners other than ss_cold and ss_hot the larger of the two Ron figures is taken. The OTA's input pair must give at least the gm below, and the predicted error at every corner must meet the settling error of the specification file.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - term
     - equation
   * - worst step, differential
     - step = (Cs/Cint) (2M + 1) VLSB
   * - state factor
     - k = ``(|S| + step) / step``, with S from integrator.state_swing
   * - time constant
     - τ = window · linear share / ln(k / error)
   * - gm need
     - gm ≥ CLeff / (β (τ - R·Cs)) · (1 + gm margin)
   * - slewing
     - t = ``(|S| + step) / 2 · CLeff / (Itail / 2)``, within the slew share
   * - predicted error
     - e = k · exp(-window · linear share / (CLeff / (β gm) + R·Cs))

7. Schematic
------------

7.1 Circuit
~~~~~~~~~~~

The integrator1 schematic is written by clamp_sizer/generators/integrator1.py from the design file of the sizing run, with the topology of clamp_sizer/integrator.py. The p side runs from vinp and vdacp through Cs onto the OTA input inn, whose net is sumn, and Cint closes the loop from sumn to outp. The n side mirrors it from vinn and vdacn onto inp, whose net is sump, with Cint to outn. In p1 the CDS switch of each side joins its output to its summing node, so the inner plate of Cs stores the OTA's offset, and the left plate of Cint floats with the state. In p2 the Cint switch closes and the outer plate of Cs moves from the input to the DAC level. The outer plates follow p1d and p2d, which fall 10 ns after p1 and p2, for bottom-plate sampling. The boosted switches open within 1 ns of the fall of p1 or p2 at every corner, as the booster check measures them.

Each of the four critical switches is the boosted nfet_01v8_lvt of the sizing run. One boot1 a phase drives the switches of both sides. The boot1 of the CDS switches takes p1 as clk and p1b as clkb, and that of the Cint switches p2 and p2b. Both lift their gate lines from vcm. The two sides then see the same gate edge, and the mismatch of the boosters' devices no longer reaches the differential offset (design review, row B9). The plan gives each critical switch its own booster referred to its summing node, so that a held overload cannot overstress the Cint switch. In the integrator that form did not hold the overload limit either (row B10), and its offset over the Monte Carlo was 367 µV at 3σ.

The switched-capacitor CMFB senses both outputs on a capacitor Cc each, joined at the cmfb pin of ota1. A refresh capacitor Cr of each side sits across vcm and vbref in p2 and across its output and cmfb in p1, so the outputs settle at vcm plus the difference between the cmfb voltage that the sources need and vbref. vbref is the gate of a pMOS diode, mpref, which mbias_out, a copy of ota1's ibias diode, feeds with ibias. At ibias and its own VDS the diode stands at the gate voltage that the sources need at the VDS that the sizer models for them at tt. The gm/ID tables are swept at a width of 5 µm, and the kit's pMOS at a width well below that stands tens of mV off them, so the sizer takes the swept length at which the diode's width at ibias lies nearest the sources' finger of 3.83 µm. That is 1.00 µm, with a width of 3.51 µm. Cs, Cint, Cc and Cr are whole numbers of the 10 µm MiM unit, each unit its own instance. No ideal element is in the cell.

The output common mode follows the difference between vbref and the cmfb voltage that the sources need. It was read at the end of the second p2 of the settle bench's first case, in ngspice runs of 2026-12-21 on the decks that `signoff sim signoff/integrator1.toml settle --schematic --samples 0 -j 2` wrote that day before and after the cut of the branch, with the diode changed in the cell netlist for the forms that are not built. It is listed below, in mV from vcm, for four forms of the diode.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 8 8 8 8

   * - diode
     - current (µA)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf
     - fs
   * - 3.83/0.35 µm, one finger of the sources, until 2026-12-21
     - 12.78
     - +6.2
     - +0.7
     - +11.3
     - +2.3
     - +8.8
     - +8.0
     - +4.9
   * - 3.51/1.00 µm, built
     - 2
     - -4.7
     - -27.8
     - -2.4
     - -5.2
     - +20.5
     - -11.4
     - +2.3
   * - 0.60/0.35 µm, the tables' width at the sources' length
     - 2
     - -61.3
     - -54.8
     - -67.3
     - -63.3
     - -75.5
     - -34.6
     - -85.6
   * - five fingers of 3.83/0.35 µm in series, not built
     - 2
     - -1.2
     - -7.4
     - -7.0
     - +1.7
     - -1.6
     - +4.7
     - -6.6

The built diode matches the sources at tt within 5 mV. Its length differs from theirs, so the process and temperature corners move the two apart, by 28 mV at ss_cold and 21 mV at ff_hot, where one finger of the sources stayed within 12 mV. The diode at the sources' length and the tables' width stands 35 to 86 mV off, the kit's shift at narrow widths. Five fingers of the sources in series track them within 8 mV, but the tables, which hold VSB = 0, cannot size such a stack. The settle and offset figures of section 8 hardly move with the built diode, and the stress check's cases keep their outcomes in the whole pytest run of 2026-12-21.

7.2 Ports
~~~~~~~~~

The ports of integrator1 are listed below, in the order of its netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 13 65

   * - port
     - direction
     - function
   * - vinp, vinn
     - in
     - differential input, sampled on the outer plates of Cs in p1d
   * - vdacp, vdacn
     - in
     - DAC levels, applied to the outer plates of Cs in p2d
   * - outp, outn
     - out
     - OTA outputs, on the right plates of Cint
   * - vcm
     - in
     - common-mode reference of the CMFB, 0.9 V
   * - ibias
     - in
     - reference current of ota1, 2 µA, mirrored into the CMFB reference
   * - p1, p1b, p1d, p1db
     - in
     - sampling phase φ1, its delayed form and their complements
   * - p2, p2b, p2d, p2db
     - in
     - integration phase φ2, its delayed form and their complements
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

7.3 Phases
~~~~~~~~~~

The switches and the phases that close them are listed below. A transmission gate takes the phase on its nMOS and the complement on its pMOS. The clock edges at every input must not be faster than a 0.5 ns ramp, as the boot1 datasheet gives.

.. list-table::
   :header-rows: 1
   :widths: 28 20 52

   * - switch of each side
     - closed in
     - nodes
   * - CDS switch, boosted
     - p1
     - output to summing node
   * - Cint switch, boosted
     - p2
     - left plate of Cint to summing node
   * - input gate
     - p1d
     - vinp or vinn to the outer plate of Cs
   * - DAC gate
     - p2d
     - vdacp or vdacn to the outer plate of Cs
   * - CMFB gates
     - p1
     - Cr across the output and cmfb
   * - CMFB gates
     - p2
     - Cr across vcm and vbref

The benches run a period of 1/fs, 500 ns at the 2 MHz of the specification file, with 15 ns gaps between p1 and p2, each phase high for the rest of half the period, 235 ns, and p1d and p2d falling 10 ns after p1 and p2. The gap exceeds that delay, so the input and DAC gates never conduct together. The settle bench holds p2 for three settling windows, 600 ns, so that the end of the phase gives the settled output.

8. Bench figures on the schematic
---------------------------------

The rows of integrator1 are judged on its schematic until its layout exists, as the items settling/schematic and offset/schematic of `signoff run`, and the rows themselves stay on the pending list. The figures below come from the `signoff run signoff/integrator1.toml` inside the two-core `.ci/run` of 2026-12-21 at commit 2c95fc1 (section 11), on the schematic netlists of integrator1, ota1 and boot1 of the sizing run, with the two-cycle settle bench and the seven-cycle offset bench of section 5.

The settle and offset figures at each corner are listed below. The settled step of each of the three DAC cases lies within 0.45 % of the 112.5 mV that Cs/Cint times the residue gives, and the gain per cycle of the offset bench within 0.1 % of Cs/Cint.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - corner
     - error_pct, worst of the three cases (%)
     - settled steps (mV)
     - gain per cycle
     - residual_uv (µV)
   * - tt
     - 0.000089
     - -112.29, 112.28, 112.29
     - 0.49960
     - -0.053
   * - ss_cold
     - 0.000089
     - -112.25, 112.25, 112.25
     - 0.49954
     - -0.105
   * - ss_hot
     - 0.000089
     - -112.00, 112.00, 112.00
     - 0.49951
     - -0.081
   * - ff_cold
     - 0
     - -112.28, 112.27, 112.28
     - 0.49957
     - -0.066
   * - ff_hot
     - 0
     - -112.19, 112.19, 112.19
     - 0.49956
     - -0.076
   * - sf
     - 0.000089
     - -112.28, 112.27, 112.28
     - 0.49955
     - -0.054
   * - fs
     - 0.000089
     - -112.29, 112.29, 112.29
     - 0.49963
     - -0.061

The settling error is met with a wide margin at every corner, and over the 40 samples its largest value is 0.000089 %. A figure of 0 or 0.000089 % means that the output at 200 ns equals the settled output within the solver's tolerance of about 0.1 µV, and step_mv beside it shows that the step reached the outputs. The sizer predicts 0.0254 % at ss_hot, with 80 % of the window for linear settling and the switches' R·Cs added to the OTA's time constant. The circuit settles faster than that model (design review, row B11).

The residual offset is met at every corner without mismatch, within 0.11 µV. Over the 40 samples of offset_mc it is -0.93 µV on average with a σ of 15.68 µV, so its 3σ bounds are -47.96 µV and 46.09 µV against the 50 µV of the row, a low draw that other seed sets of the same bench do not repeat, so the row is missed on the schematic. The run of 2026-12-20 with the ten-cycle offset bench gave -47.84 µV and 45.98 µV, and the eight-core `.ci/run` of 2026-12-21 after the vbref branch was cut to 2 µA gave -48.18 µV and 46.36 µV. The sizer's offset model gives 41.10 µV at 3σ. The probes of the design review, row B9, give 37.8 µV for the same switches with an ideal gate edge, so the rest comes from the boosters' turn-off, which the model leaves out.

The runs `signoff sim signoff/integrator1.toml settle --schematic --samples 0 -j 2` and the same for offset, of 2026-12-21, were made before and after the vbref branch was cut to 2 µA, the settle runs after with the sampling figure of section 5. Their figures at each corner are listed below, with the mean current from vdd over cycles 2 to 6 of the offset bench, Ibias included, which ngspice runs of the same offset decks with a control block that reads it gave.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - corner
     - error_pct, worst case, before and after (%)
     - sample_pct, worst case, after (%)
     - settled steps, before and after (mV)
     - residual_uv, before and after (µV)
     - current from vdd, before and after (µA)
   * - tt
     - 0.000089, 0.000089
     - 0.00052
     - 112.29, 112.29
     - -0.053, -0.056
     - 64.4, 52.6
   * - ss_cold
     - 0.000089, 0
     - 0.00051
     - 112.25, 112.26
     - -0.105, -0.099
     - 64.6, 52.2
   * - ss_hot
     - 0.000089, 0.000089
     - 0.00030
     - 112.00, 111.93
     - -0.081, -0.081
     - 66.6, 54.4
   * - ff_cold
     - 0, 0.000089
     - 0.00106
     - 112.28, 112.28
     - -0.066, -0.064
     - 63.4, 51.6
   * - ff_hot
     - 0, 0.000089
     - 0.00115
     - 112.19, 112.21
     - -0.076, -0.076
     - 65.7, 53.9
   * - sf
     - 0.000089, 0
     - 0.00052
     - 112.28, 112.28
     - -0.054, -0.053
     - 62.6, 51.2
   * - fs
     - 0.000089, 0.000089
     - 0.00034
     - 112.29, 112.29
     - -0.061, -0.060
     - 66.3, 54.0

The settled steps are the largest magnitude of the three cases. The sampling error lies at the solver's floor at every corner, at most 2.6 µV on Cs, and the step on Cs reads 224.46 to 224.76 mV against the 225 mV residue. The cut moves the settled steps by at most 0.07 mV and the residual offset by at most 6 nV, and takes 11.4 to 12.4 µA from the integrator's supply. Over cycles 2 to 6 of the offset bench the output common mode moves by at most 0.21 mV a cycle before the cut and 0.25 mV after it, as the CMFB trims towards a level that follows the diode, as section 7.1 gives.

9. Faults
---------

The faults of the integrator are patches in tests/faults/ that `signoff run` applies to a copy of the project before `make netlist`. Their outcomes in the `signoff run` of section 8 are listed below, each beside what the sizer or the circuit's working predicts.

.. list-table::
   :header-rows: 1
   :widths: 22 14 32 32

   * - fault
     - row
     - prediction
     - outcome
   * - halved_tail_current
     - settling
     - the sizer's half-tail column, 0.4476 % at ss_hot
     - survives: the worst error at 200 ns is 0.00071 % at ss_hot, and the settled steps pass their check at every corner
   * - swapped_cds_phases
     - offset
     - the OTA sits in unity feedback while Cs takes the DAC level, so the integrator no longer integrates the residue and the offset bench divides by a gain near zero
     - caught at every corner, -455203 µV at sf
   * - swapped_cds_phases_mc
     - offset_mc
     - as above, over the 40 samples
     - caught, with the 3σ bound past 1e14 µV, since the gain per cycle that the bench divides by is near zero

The tail fault survives. With half the tail current the OTA still settles within 0.001 % at 200 ns, fifty times inside the row, because the sizer's settling model is pessimistic and sized the OTA with that much room (design review, row B11). In the `.ci/run` of 2026-12-20 at the commit that set p1d and p2d 10 ns after p1 and p2, the OTA of 23 tail units caught it through the step check at ss_hot, where its settled step fell 4.9 % short. The OTA of the sizing run keeps its step within the check with half its tail. The fault stands on the pending list with both figures, and the OTA is not made weaker to catch it.

10. Noise
---------

10.1 Source sizing
~~~~~~~~~~~~~~~~~~

The transient noise sources are sized from .noise at the operating point by clamp_sizer/noise.py, and that sizing is held to .noise on three static cases by tests/test_noise.py. Each case runs .noise over 1 kHz to 100 GHz, sizes one gaussian source across each noisy device with a time step Δt of a tenth of the fastest time constant, and compares the variance of 2000 output samples, 5 time constants apart, with .noise's white output noise. A source of white density S draws samples of rms √(S / 2Δt). The tolerance is 3·√(2/2000), 9.5 % in power.

Three forms of source are held to .noise. trrandom holds each sample for its step. trnoise ramps linearly between its samples. The windowed linear form of the noise bench ramps linearly between knots that the bench writes, and stands only in a window before each sample. Its knots stand Δt apart from 4 steps before the sample to 6 after it, with the sample on a knot, and further back their spacing doubles every two knots. A knot between spacings wider than Δt has its rms scaled by √(2Δt / (t[k+1] − t[k−1])), which keeps the density S. Its variance is divided by the share of the white variance that linear ramps keep behind one pole, section 10.2, here at the fastest time constant. The figures of the run `pytest -s tests/test_noise.py` of 2026-12-21 at tt are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 14 10 10 10

   * - case
     - .noise, white (V²)
     - trrandom, ratio
     - linear form (V²)
     - share
     - ratio
     - time step (ns)
   * - boosted nfet_01v8_lvt 0.84/0.35 held on into Cs = 1.854 pF
     - 1.9195e-9
     - 1.0001
     - 1.8081e-9
     - 0.9396
     - 1.0026
     - 0.406
   * - common-source nfet_01v8 40/8 with 40 kΩ and 0.5 pF
     - 1.3682e-7
     - 0.9969
     - 1.2969e-7
     - 0.9396
     - 1.0089
     - 2.02
   * - 10 kΩ across 1 pF
     - 4.1397e-9
     - 1.0206
     - 3.8995e-9
     - 0.9396
     - 1.0026
     - 1.00

The switch case gives 0.86 kT/C at tt rather than kT/C, so the kT/C term of the noise budget is about 14 % pessimistic against .noise. The resistor case reads 4kT/R from .noise within 1e-7 of the hand value. In the common-source case flicker noise adds 2.0 % to .noise's total, and the sources carry the white part alone.

The switch and the resistor case give the linear form the same ratio, since each holds one source of the same seed on the same knots counted in time constants, and only the sizing differs between them. With its sources sized √10 times too large or too small, the linear form read 10.03 and 0.100 of .noise on the switch case, and the case fails. Its values repeat under a fixed seed, and another seed gives others.

The same sizing with trnoise in place of trrandom gave 1.7231e-9 V² on the switch case in the run of the table, 0.898 of .noise. trnoise interpolates linearly between its samples without the share applied, which takes about 4.5 % off the white variance behind a single pole at ten steps a time constant, and it does not repeat under a fixed seed. In 24 runs of the case on 2026-12-21 its ratio to .noise ran from 0.878 to 0.983, with a mean of 0.943 and a σ of 0.026. tests/test_noise.py holds the ratio within the tolerance of 3·√(2/2000) widened on the low side by the 4.5 % loss, 0.860 to 1.095, and a source ten times off in power fails there. Since trnoise draws anew in each run, the lower bound lies about 3σ below the mean of those runs, and the case can fail in a few runs of a thousand.

10.2 Noise bench
~~~~~~~~~~~~~~~~

The noise rows are judged by clamp_sizer/noise_bench.py, a script bench that `signoff run` calls at each corner and Monte Carlo sample with the integrator1 netlist. It runs benches/noise.sp twice, with the clocks, next-stage load and CMFB start of the offset bench.

The first run has no sources. It settles two cycles with no residue, reads every net of the integrator late in p1 and p2 of the second cycle, and measures the gain per cycle with one cycle of +100 mV and one of -100 mV. It also reads when the boosted gate of each boot1 falls through the midpoint of its levels, the instant at which the critical switch of that phase opens and samples the charge. At tt they open 1.2 ns after their phase ends. Each transistor of the integrator and its OTA is then set alone on DC sources at those voltages in a .noise run for each phase, and its drain current gives its Norton density at its outer terminals, the sum of its generators other than flicker. The boot1 cells carry no source, since they drive only the gates of the critical switches.

Each device then carries a gaussian source across its drain and source, sized for a step Δt = 0.5 ns as in section 10.1 and scaled by 10, which ramps linearly between knots. The knots stand only in a window around the end of each phase. They stand 0.5 ns apart from 2 ns before the phase end to 3 ns after it, and further back at spacings of 1, 2, 4, 8 and 16 ns, two knots each, to at most 60 ns before the end of p1 and 120 ns before the end of p2. That is 19 and 21 knots, 40 a cycle, where the held trrandom sources of the earlier form of the bench stepped 250 times a cycle. The first and last knot of each window carry zero. Every knot stands 0.25 ns off the clocks' 0.5 ns grid, since a breakpoint that falls on a pulse edge stops ngspice 45 with a time step too small (design review, row B13).

The values come from numpy's generator, seeded with the run's seed and the device's place in the netlist, so a device keeps its values when another drops out. signoff sets SIGNOFF_SEED for each Monte Carlo sample and leaves it empty at a corner, whose header carries `.option seed=1`, and the bench then takes the header's seed. A missing or garbled seed stops the bench. Each window takes a block of 64 values and hands them out from its last knot back, so a longer window over the same knots keeps the values next to the phase end.

Each source is a B element that holds pwl(time, ...) of its knots, whose lookup is a bisection and which sets no breakpoint, and pulse sources with the clock period break on every knot. ngspice cuts its step to a tenth after each breakpoint and doubles it back, about four time points a breakpoint, so the 40 knots cost about 160 time points a cycle, where trrandom's 250 steps cost about 1000. Between the windows the steps grow to 10 ns. The bench fails when a knot is not a time point of the run, or when a critical switch opens outside the fine part of its window, a knot or more inside its ends.

A device on in both phases carries one steady source at the larger of its two densities, and the devices of the OTA and the bias keep the same density in both phases within 0.1 % at tt. A switch, on in one phase only, carries knots in the windows of that phase alone, and its source is on while its own gate stands past the midpoint of its two levels, so that the source stops when its channel opens. A device whose density in a phase is below 1e-3 of the largest carries no source there, which leaves out the body network's noise of an off device, coupled through its junctions. The second run carries these sources with no residue for the record length of cycles after two cycles of warm-up.

Each cycle after the warm-up gives one sample, the change of the differential voltage on Cint read in the gap after p2, when its switch is open. The samples are divided by the measured gain and by the source scale, and their variance, with the mean removed, is the input-referred white noise of one cycle. It is divided by the oversampling ratio of 1000 for the band, and by the share of the white variance that the linear ramps keep behind one pole of τ = 3.8 ns, the critical switch's on-resistance at ss_cold on Cs. The share is 4τ Σ a_k² / (t[k+1] − t[k−1]), with a_k the integral of exp(−(T − s)/τ)/τ over the hat of knot k up to the opening T. The bench takes the lesser of its two phases, 0.934 at tt and 0.933 to 0.941 over the corners. On knots 0.5 ns apart the share lies between 0.937 and 0.945 wherever the opening falls between two knots, where held steps of the same spacing keep 0.937 to 0.999. A probe of 2026-12-21 at tt with knots 0.5, 1 and 2 ns apart in fixed windows, each coarser knot the mean of the finer ones, kept 0.937 and 0.857 of the variance of the 0.5 ns knots at 1 and 2 ns, where one pole of 3.8 ns gives 0.944 and 0.848.

The windows were set against windows over whole phases, 235 ns back from each phase end, which draw the same values next to the phase ends. The rms difference of the 42 samples of the two forms, in percent of the samples' rms, is listed below for probes of 2026-12-21, which ran the bench's measurement with each form of window.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - corner
     - rms difference of the samples (%)
     - white part, windows / whole phases (µV)
   * - tt
     - 0.21
     - 3.2581 / 3.2576
   * - ss_hot, the slowest OTA
     - 0.56
     - 3.7390 / 3.7389

Between the windows the deck lets the steps grow to 10 ns. A probe of 2026-12-21 at tt with the same knots at reltol 1e-4 and steps of up to 1 ns moved the samples by 2.6 % rms and their variance by 0.2 %, in 2.4 times the time.

The OTA's flicker noise comes from a third .noise run, with the OTA alone in unity feedback, an ideal CMFB, its p1 operating point and Cs on each output. The sum of every device's flicker generator at its output is its input-referred flicker density within the loop's bandwidth. CDS takes the noise at the end of p1 from that at the end of p2, half a period later, through |H|² = 4 sin²(πfT/2), and the difference is sampled once a cycle. The flicker part is the direct term below 1 kHz plus 2·BW·S(k·fs)·|H(k·fs)|² for every alias k·fs within the sweep to 1 GHz, where the odd aliases carry the whole of it. vn_uv is the root of the sum of the two parts.

The bench prints white_uv and flicker_uv beside vn_uv, switch_ktc_uv, the kT/C of both phases on Cs that the sizer uses, and linear_share. It exits with an error, and the run fails, when the white part falls below half of switch_ktc_uv, which shows that the sources reached the circuit. The scale of 10 keeps the noise 20 dB above the solver's tolerance. A probe of 2026-12-20 at tt over 100 cycles with every source of the earlier form at 1e-30 A spread the steps on Cint by 44 pV, against 570 µV with the scaled sources.

The two forms of the bench are compared below, from `signoff sim signoff/integrator1.toml noise --schematic --corner tt --samples 0` and its ss_hot run of 2026-12-21 with the record of 42 cycles, each timed on this machine of 8 cores while other work shared it. The earlier form is the bench as it stood before the windowed sources, with trrandom steps of 2 ns over whole cycles.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - run
     - vn_uv (µV)
     - white_uv (µV)
     - flicker_uv (µV)
     - gain
     - CPU (s)
   * - tt, trrandom over whole cycles
     - 3.531
     - 2.703
     - 2.273
     - 0.4999
     - 60.6, 67.8
   * - tt, windowed linear form
     - 3.972
     - 3.258
     - 2.273
     - 0.4999
     - 25.6, 23.8
   * - ss_hot, trrandom over whole cycles
     - 3.981
     - 3.212
     - 2.352
     - 0.4999
     - 57.2, 61.8
   * - ss_hot, windowed linear form
     - 4.417
     - 3.739
     - 2.352
     - 0.4999
     - 25.0

The windowed form takes 0.40 of the CPU time of the earlier one. Its white parts of 42 cycles lie 45 % above the earlier form's in power at tt and 35 % at ss_hot, where the difference of two such parts scatters by 31 %, since the two forms draw different values. Longer records show that most of it is a bias of the earlier form. Their white parts at tt are listed below, from probes of 2026-12-21 that ran the bench's measurement of each form, and from the `signoff sim` runs of noise_mc, 40 samples of 42 cycles each.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - record
     - earlier form (µV)
     - windowed form (µV)
     - power, windowed / earlier
   * - 200 cycles, seed 1
     - 3.778
     - 3.500
     - 0.86
   * - 8 runs of 250 cycles, seeds 101 to 108
     - 3.630
     - 3.909
     - 1.16
   * - noise_mc, 1680 cycles
     - 3.68, of 2026-12-20
     - 3.90
     - 1.12

The earlier form divided its variance by tanh(x)/x = 0.977, the share of held steps sampled right at a step, with x = Δt/2τ. Four of its runs of 250 cycles with the steps moved by 1 ns, so that the switches opened halfway through a step, read 0.8 % more power than with the same seeds unmoved, where one pole sampled at an instant would lose 19 %. The circuit samples the held steps over a spread of their phase, so they keep the share averaged over it, (2/a)(1 − (1 − e^−a)/a) with a = Δt/τ, 0.845 at 2 ns on 3.8 ns. The earlier form therefore read 13 % low in power. The windowed form's share lies between 0.937 and 0.945 wherever the opening falls, so it reads 16 % above the earlier form, as the runs of 2000 cycles give within their scatter of 5 %.

The seed 7 gave the windowed form a white part of 3.996 µV in two runs, the same to the last digit, and the seed 11 gave 3.359 µV.

10.3 Figures on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the noise bench at each corner are listed below. They come from the `signoff sim signoff/integrator1.toml noise --schematic --samples 0` of 2026-12-21 on the netlists of the sizing run, with the windowed sources of section 10.2 and the record of 42 cycles, and the same runs are those of `signoff run`. The sizer's total at each corner is its noise equations of section 6 on the design file of the sizing run, with the OTA's noise excess of each corner, evaluated on 2026-12-20 by budgets.noise_corners.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16 18 20

   * - corner
     - vn_uv (µV)
     - white_uv (µV)
     - flicker_uv (µV)
     - switch_ktc_uv (µV)
     - sizer's total (µV)
   * - tt
     - 3.972
     - 3.258
     - 2.273
     - 2.990
     - 4.607
   * - ss_cold
     - 3.436
     - 2.584
     - 2.265
     - 2.635
     - 3.808
   * - ss_hot
     - 4.417
     - 3.739
     - 2.352
     - 3.443
     - 4.999
   * - ff_cold
     - 3.694
     - 2.918
     - 2.265
     - 2.635
     - 4.341
   * - ff_hot
     - 4.784
     - 4.157
     - 2.368
     - 3.443
     - 5.702
   * - sf
     - 3.989
     - 3.291
     - 2.255
     - 2.990
     - 4.606
   * - fs
     - 3.974
     - 3.249
     - 2.288
     - 2.990
     - 4.607

The noise row is met at every corner, with 4.78 µV at ff_hot as the largest figure against 8 µV. Over the 40 samples of noise_mc at tt, in the `signoff sim signoff/integrator1.toml noise --schematic --corner tt --samples 40` of 2026-12-21, the figure runs from 3.75 to 5.25 µV, with a mean of 4.50 µV and a σ of 0.39 µV, so that row is met with 5.25 µV. The σ of the white part's power over the samples is 23 % of its mean, against the √(2/41) = 22 % of a record of 42 cycles, so the spread is the estimate's own.

The seven corners run with the seed 1 of `signoff`, so each device draws the same values at every corner, and the figures move together. ss_cold and sf give four CMFB gates no source, since those pMOS devices conduct at under 1e-3 of the largest density there. The other devices keep their values, since each is seeded with its place in the netlist. At tt the 42 cycles of seed 1 give a white part of 3.26 µV, where seeds 7 and 11 gave 4.00 and 3.36 µV in probes of 2026-12-21, and the 40 samples of noise_mc together, 1680 cycles, give 3.90 µV, the root of their mean power.

The sizer predicts 4.61 µV at tt, 4.12 µV of it white and a flicker share of 5 % of the power. The bench gives 4.51 µV over the 40 samples at tt, the root of their mean power, 3.90 µV of it white and 2.27 µV flicker. The sizer's white terms are 12 % high in power, and its flicker share is a fifth of the bench's 25 %, which the OTA's flicker corner near fs sets (design review, row B12). The two errors nearly cancel at tt.

The earlier form of the bench read the white parts 13 % low in power, as section 10.2 shows. Its runs of 2026-12-20 gave 3.55 µV at tt and 4.21 µV at sf, its largest figure, and 3.68 µV of white noise over the 40 samples.

10.4 Record length
~~~~~~~~~~~~~~~~~~

The sizer sets the record length from its predicted noise and writes it to build/design/integrator1.toml under `[noise]`. The variance of N samples with their mean removed scatters as the truth times χ²(N−1)/(N−1). The record is the shortest for which a design at the prediction reads under 8 µV in every one of the 47 judged runs of the two noise rows, 7 corners and 40 samples, with a risk of 1 % over all of them. At the predicted 5.70 µV of ff_hot that is 42 cycles, where the estimate stays under 1.968 times the true power, a bound of 7.999 µV. The prediction already holds the 10 % scatter share of the budget, which stays as margin. The record guards against a row failing by the estimate's scatter alone. It does not guard against a figure that reads low by the same scatter, as the corner rows above do.

11. Run time
------------

The CPU time of one run of each bench at tt on the schematic is listed below. Each was run alone on an idle core of this machine of 8 cores on 2026-12-21, ngspice with `set num_threads=1` on the deck that `signoff sim ... --corner tt --samples 0` wrote, the stress cases through the check's own run, and the noise bench as the whole `signoff sim` command with its five ngspice runs and its own reading of them. The last column counts the runs of a whole CI run.

.. list-table::
   :header-rows: 1
   :widths: 24 12 64

   * - bench
     - CPU (s)
     - runs in a whole CI run
   * - ota
     - 0.6
     - 47 for the rows, 7 for halved_input_width
   * - settle
     - 4.5
     - 47 for the rows, 7 for halved_tail_current
   * - offset
     - 4.5
     - 47 for the rows, 7 and 40 for the swapped phases
   * - noise, record of 42 cycles
     - 21.7
     - 47 for the rows, 7 corners and 40 samples
   * - stress, normal case, one level
     - 5.4
     - 21 in pytest, three levels at each of the seven corners
   * - stress, overload case
     - 34.9
     - 7 in pytest, one at each corner

Before the changes of 2026-12-21 the settle bench took 15.0 s, the offset bench 9.4 s and the noise bench 58.5 s alone (section 5 and section 10.2 give the changes). ngspice 45 runs the kit's devices on two threads unless num_threads is set, and OMP_NUM_THREADS does not reach it, so every deck that the project runs sets one thread in its .spiceinit or its control block.

The whole of `.ci/run` was run on two cores of this machine, `taskset -c 0,1`, from a clean clone of main with a copy of the shared folder beside it and an empty HOME, while other work used the other six cores. The runs are listed below, with the user and system CPU time that the shell's `time` reported.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 12 46

   * - commit
     - wall
     - CPU, user and system
     - install and build
     - make test
   * - 02e8f56
     - 71 min 27 s
     - 123 min 38 s, 2 min 34 s
     - 155 s
     - 4131 s, pytest 9 min 41 s and then `signoff run` with its spec group in 2876 s
   * - 2c95fc1
     - 43 min 55 s
     - 75 min 34 s, 1 min 49 s
     - 162 s
     - 2474 s, pytest 8 min 14 s and then `signoff run` in 32 min 42 s, its spec group in 1662 s and its faults in 298 s
   * - 10e37a7
     - 26 min 41 s
     - 45 min 48 s, 1 min 29 s
     - 148 s
     - 1454 s, pytest in 12 min 9 s beside `signoff run` in 24 min 13 s, its spec group in 1107 s and its faults in 345 s

The first is the commit before these changes. The second has the cheaper settle and offset benches and the noise bench at reltol 1e-3, and the third the windowed noise sources and pytest, the booster check and `signoff run` side by side in `make test`.

The extracted integrator is expected to run the noise, settle and offset benches about twice as slowly as its schematic. In the run of 10e37a7 those benches ran 54 settle runs, 94 offset runs and 47 noise runs. At that commit the noise bench took 26.5 s, since the design file's reader still imported scipy's interpolate and stats modules, which now load only where they are used. Those runs took about 31.5 min of CPU, so the extracted integrator would add as much again, 15.7 min on two busy cores. The two-core CI run with the extracted integrator is therefore projected at 42.4 min from that run, and about 2 min less with the 21.7 s of the table, inside 45 min and under the 60 min that the architecture document, section 9, allows.
