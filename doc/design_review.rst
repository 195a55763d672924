Design review table of clamp-sizer
==================================

1. Scope
--------

This table answers every finding of the design review of the clamp-sizer plan and every case of the second review that held for the plan. Each row names the case that fails, its severity, the fix in the project or the reason for none, and the test or sign-off run that covers it. A row that no built part covers yet is marked open, with the part that will cover it.

The figures quoted here come from the runs named in each row. Sign-off figures are from `signoff run signoff/integrator1.toml` on the extracted layout of ota1, as recorded in the ota1 datasheet.

2. Serious findings
-------------------

The serious findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - R1
     - The offset budget leaves out the charge-injection mismatch of the CDS feedback switch and the Cint switch, which open on nodes holding integrated charge. A minimum lvt gate into 2.1 pF gives about 138 µV at 3σ on a 0.69 pF Cs, against 50 µV.
     - serious
     - The offset budget adds that mismatch for two switches per side to (Voff/A)², with 80 % of the offset power for injection. With the boosted switches of row P4 it sets Cs at 9 units (1.854 pF) per side in the sizing run of the integrator datasheet, section 4.
     - pytest test_switches, whose charge σ of two switches is held against a 30-seed tt_mm run, and test_budgets for the injection term and the Cs count against hand values; the item offset_mc/schematic of `signoff run`, missed on the schematic; the 40 sign-off samples read -47.84 µV at 3σ on a low draw (integrator datasheet, section 8); open: the row on the extracted layout
   * - R2
     - Noise sized at nominal capacitance misses 8 µV at ff_hot with low MiM, and the OTA's sampled white noise does not fall with gm.
     - serious
     - Both noise terms carry the (1 + Cp/Cs)² noise gain at every corner with the kit's MiM corners, and Cs is solved for 8 µV less the 10 % margin and the fixed shares. The OTA's gm is set by settling alone. The noise need is 6 units, below the offset need of 9 units.
     - pytest test_budgets for the kT/C term against 4kT/(OSR vn²) and for a case just past the limit; the items noise/schematic and noise_mc/schematic of `signoff run`, where the bench gives 4.33 µV at tt against the sizer's 4.61 µV (integrator datasheet, section 10.3)
   * - R3
     - The settling time constant was taken as 23.7 ns and gm/ID as 20 at 125 °C, which leaves 0.65 % error at ss_hot with high MiM.
     - serious
     - The sizer uses τ = 160 ns / ln(k / 0.0005), with the state factor k of row V2, the MiM factor of each corner and the 15 % gm margin, and takes the input-pair gm/ID from the tables of each corner. The pair meets the need at every corner, 358.1 µS against 354.9 µS at ss_hot in the sizing run of the integrator datasheet, section 4.
     - pytest test_tau_against_hand_value, test_load_against_hand_values and test_settling_corner_gm_against_the_bench; the items settling/schematic and settling_mc/schematic of `signoff run` (integrator datasheet, section 8); open: the rows on the extracted layout
   * - R4
     - The noise estimate scatters as √(2/N) over 47 judged runs, and the noise bench alone overruns the CI time.
     - serious
     - The record length is set from the noise margin, and each bench's cost is kept in a run-time table measured on the extracted netlist.
     - the ota bench's cost in the ota1 datasheet, section 6; the record of 42 cycles that the sizer writes, with pytest test_noise_bench for the record against a hand value and for a record one cycle short; the run-time table of the integrator datasheet, section 11, on the schematic
   * - R5
     - Halving the input-pair W at fixed current changes gm/ID by about 1 dB and ro not at all, so a design with margin still meets 55 dB.
     - serious
     - The sizer takes the least-area lengths that give 61 dB at every corner and predicts the gain with half the pair width. The fault halved_input_width is a [[fault]] entry and survives, with 62.67 dB at ss_hot against 62.48 dB without it in the sign-off run of the ota1 datasheet, section 5. The design is not weakened to catch it.
     - the halved_input_width fault of `signoff run`, listed as a miss in signoff/pending; pytest test_halved_width_gain_against_the_bench
   * - R6
     - A symmetric integrator without mismatch reads zero offset with or without CDS, so swapped CDS phases pass the offset rows.
     - serious
     - The offset bench applies a known residue of about 100 µV and prints the drift-derived input less that residue.
     - the offset bench, and the faults swapped_cds_phases and swapped_cds_phases_mc of `signoff run`, caught at every corner and over the samples (integrator datasheet, section 9)
   * - R7
     - A single-pole Verilog-A model cannot follow the transistor step within 10 %, and a τ fitted to the compared step passes by construction.
     - serious
     - The model is a tanh transconductor with the OTA's tail current and gm, with parameters from the extracted tt operating point and small-signal runs.
     - open: the Verilog-A view and the model_settling row

3. Minor findings
-----------------

The minor findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - M1
     - The ota1 benches had no common-mode loop, so a few percent of current mismatch moves the output common mode by 0.2 V.
     - minor
     - ota1 brings out its cmfb pin, and the ota bench drives it from an ideal continuous-time CMFB of gain 1000 about vcm. Its output is held between 0 V and vdd, because with an unbounded source an operating point of the ota bench at ss_hot, run on the schematic of the first gm/ID sizing, settled with the outputs at 0.64 V and cmfb at -259 V.
     - the ota bench in every `signoff run`, and pytest test_gain_matches_dc_transfer_slope and test_settling_corner_gm_against_the_bench, which holds the output common mode within 5 mV of vcm at ss_hot
   * - M2
     - A settle bench that starts from zero state reads zero error for a railed output.
     - minor
     - The settle bench preloads the largest state with the adverse sign and checks the settled step against Cs/Cint times the residue.
     - the settle bench, which prints 100 % when its settled step lies more than 2 % off Cs/Cint times the residue, and its step_mv figures in the integrator datasheet, section 8
   * - M3
     - The ratio figure includes the finite-gain error of 0.28 % at 55 dB.
     - minor
     - The finite-gain term is removed with the gain measured in the same run.
     - open: the ratio bench
   * - M4
     - The PSRR of a symmetric nominal netlist is infinite, and its logarithm fails.
     - minor
     - The ota bench caps psrr_db at 120 dB, and psrr_mc carries the judgement. Beside it the bench prints acm_supply_db, the supply-to-output common-mode gain at 1 kHz, and fails the run when that gain is zero or not finite, so a stimulus that never reached the cell cannot read as the cap.
     - pytest test_psrr_of_symmetric_netlist_is_capped, test_psrr_of_unbalanced_loads_is_finite, test_bench_fails_when_the_supply_stimulus_misses_the_cell and test_supply_common_mode_gain_against_a_second_deck
   * - M5
     - The zoom references leave the DAC span at the end codes.
     - minor
     - The input range is (2^N - 2M) LSB, and codes outside M to 2^N - 1 - M are refused. The DAC gate is sized over the whole DAC range of 0.3 V to 1.5 V.
     - pytest test_zoom, end codes included; the DAC gate's Ron in the sizing run of the integrator datasheet, section 3.2
   * - M6
     - A static operating point in the φ2 configuration has no DC feedback, and a mismatch sample saturates the output.
     - minor
     - Operating points come from a settled transient or from loops closed with noiseless inductors and an ideal CMFB.
     - the noise bench, which reads each device's terminals late in p1 and p2 of a settled transient
   * - M7
     - The gm/ID table key misses files that the combined library reads.
     - minor
     - The key hashes every file the deck reads, followed through .include and .lib, the kit's spinit, the sweep, the corner and the ngspice version. The key file also holds the hash of the table's contents, and a table that is missing, damaged or changed is swept again.
     - pytest test_gmid, for a changed sweep, a changed model file and each kind of damaged table
   * - M8
     - A negative figure under a lone maximum was expected to fail.
     - minor
     - Settling and model errors are printed as magnitudes. The ota bench prints no figure under a lone maximum that can go negative.
     - the settle bench, which prints error_pct as a magnitude; open: the vamodel bench

4. Findings from probes and from the second review
--------------------------------------------------

The findings of the probes made while planning, and the cases of the second review that held for the plan, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - P1
     - A tied-gate complementary inverter at 1 µA needs 1.73 V at ss and -40 °C before any cascode.
     - serious
     - ota1 is an NMOS-input telescopic cascode with an NMOS tail and PMOS current sources. The tables give 0.643 V + 1.073 V = 1.716 V for the inverter at ss_cold, 96 mV over the 1.62 V supply.
     - the gain and supply_current rows of ota1 at ss_cold in `signoff run`; the P1 figure in the datasheet of the gm/ID tables, section 8
   * - P2
     - A regular-Vt transmission gate has 123 kOhm at mid-rail at ss, 1.62 V and -40 °C.
     - serious
     - Switches near vcm or the input range use lvt devices. The sizer measures every switch's Ron over its whole signal range at ss_cold and ss_hot.
     - pytest test_ron_of_a_gate_peaks_at_mid_rail; the settle bench on the integrator1 schematic, whose mid-scale DAC case passes at every corner (integrator datasheet, section 8)
   * - P3
     - trnoise does not repeat under a fixed seed.
     - minor
     - The gated noise bench builds its sources with trrandom.
     - the noise bench; pytest test_noise, whose trnoise figure is in the integrator datasheet, section 10.1
   * - S1
     - The next stage's input switch opens on p2d onto the floating right plates of Cint and leaves its channel charge there as integrated error, about 160 µV at 3σ for a switch of ten minimum gate areas.
     - serious
     - outp and outn come from the OTA side of the Cint switches, and the offset bench carries the next stage's clocked switches.
     - the ports of integrator1 (integrator datasheet, section 2), the offset bench's next-stage load and the item offset_mc/schematic of `signoff run`; open: the row on the extracted layout
   * - S2
     - A minimum lvt gate has 27.3 kOhm at 0.9 V at ss_cold, a time constant of 54.6 ns on 2 pF, and widening it raises the injection mismatch and with it Cs and the OTA current.
     - serious
     - The critical switches are boosted lvt NMOS devices chosen by least integrator area among five candidates, as row P4 gives. The minimum lvt gate is refused because its R·Cs alone exceeds τ.
     - the candidate table of the sizing run in the integrator datasheet, section 3.1; pytest test_least_area_wins_in_both_orders and test_series_switches_just_past_the_settling_limit
   * - S3
     - A settling error divided by the settled output instead of the step passes 0.12 % of the step as 0.049 %.
     - serious
     - error_pct is divided by the settled step without the stored state.
     - the settle bench's error_pct (integrator datasheet, section 5) and the item settling/schematic of `signoff run`; open: the row on the extracted layout
   * - S4
     - White trrandom sources and a division by OSR leave out 1/f noise, so a flicker-heavy OTA prints the same vn_uv.
     - serious
     - The flicker density from .noise, shaped and folded by CDS, is added to vn_uv and tested on a flicker-dominated case.
     - the noise bench, whose flicker part is 2.27 µV at tt; pytest test_noise_bench for the folding against a hand value and for a flicker density a hundred times higher
   * - S5
     - An output difference at 200 ns in percent of the step passes a model with half the gm and a model that settles at once.
     - serious
     - settle_diff_pct compares the two settling errors, each against its own settled step.
     - open: the vamodel bench and the model_settling row

5. Review of the switch change
------------------------------

The findings of the review of the switch change, and what the project built for each, are listed below. B1 was found while building the switch sizing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - P4
     - The critical transmission gates cannot meet settling and offset together. A minimum lvt gate has 27.5 kΩ at 0.9 V at ss_cold and a charge σ of 36 aC for two gates, so the offset needs Cs = 3.8 pF and R·Cs reaches 117 ns.
     - serious
     - The sizer measures every candidate's Ron, mean charge and charge σ, solves Cs and the OTA for each, and keeps the least-area candidate that meets every budget. The sizing run chose the boosted nfet_01v8_lvt 0.84/0.35 and refused the minimum gate, whose R·Cs is 108.9 ns against τ = 17.98 ns.
     - pytest test_switches for Ron against a step response and the charge σ against a 30-seed Monte Carlo; test_design for the choice in both orders; the candidate table of the integrator datasheet, section 3.1
   * - V1
     - The DAC switches cannot pass mid-scale DAC levels, and series switch resistance was not in τ.
     - serious
     - The DAC gate is an lvt transmission gate sized over 0.3 V to 1.5 V, whose worst level is 0.9 V. The R·Cs of the Cint switch and of the DAC gate at ss_cold and ss_hot come out of τ before the OTA's gm need is set.
     - pytest test_series_switches_against_hand_value and test_gate_share_just_past_a_width; the settle bench's mid-scale DAC case at every corner in the item settling/schematic of `signoff run` (integrator datasheet, section 8)
   * - V2
     - The settling budget leaves out the state that every φ2 rebuilds.
     - serious
     - integrator.state_swing (0.3 V differential) is a key of the specification file. The error is budgeted as e^(-t/τ)·(|S| + |step|)/|step|, and the slewing bound counts the state.
     - pytest test_tau_against_hand_value, test_state_term_just_past_the_settling_limit and test_slew_against_hand_value; the settle bench, which builds the state of integrator.state_swing before the step (integrator datasheet, section 5)
   * - V3
     - In overload a shared booster at 2.75 V gives the Cint switch 2.21 V gate to source at ff_hot, against 2.079 V.
     - serious
     - Each critical switch first got its own booster, boot1, referred to its OTA-input terminal. That form missed offset_mc (row B9) and did not hold the overload either (row B10), so one boot1 a phase now drives both sides from vcm. It lifts the gate 1.550 V above vcm at ss_cold on the schematic and 1.505 V on the extracted cell.
     - the booster check of boot1 (boot1 datasheet, section 4), which passes in the normal case on both netlists; the stress check of integrator1, which judges the overload and misses it at every corner (row B10)
   * - V4
     - Minor text faults in the plan's booster level and Ron·Cs.
     - minor
     - The integrator datasheet states the booster model and each R·Cs with its run.
     - none needed
   * - B1
     - The boosted lvt switch is not flat over the corners. The minimum device has 5.07 kΩ at ss_cold and 9.35 kΩ at ss_hot at the same gate drive, so the plan's 4.3 kΩ at every corner does not hold and the minimum switch leaves the OTA too little of τ.
     - serious
     - Ron is measured at both ss_cold and ss_hot, and the wider 0.84 µm switch is chosen. Cs is then set by the offset budget at 9 units, the OTA needs 22 tail units and 52.0 µA, and the plan's expected 6 units and 25 µA are not reached. No limit was eased.
     - the sizing run in the integrator datasheet, sections 3 and 4; pytest test_boosted_ron_falls_as_the_switch_widens

The findings below came from the booster check of boot1, from the first build of the cell of row V3 to the drawn cell that passes it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - B2
     - The cascode of the gate line's pull-down held the boosted line on its drain over a bulk on vss, 2.44 to 2.76 V drain to bulk in every phase, against VDD plus 5 %.
     - serious
     - Every NMOS with a terminal on the line, mlow and mtrk, and mnpg beside them, sits in a p-well isolated by a deep n-well and tied to the bottom plate. When clk falls, mlow takes the line down to the bottom plate at track, and the line and the plate then fall together as mpre returns the top plate towards vdd, before mbot grounds the plate. mlow and mbot in series are the line's pull-down, and the cascode pair is gone.
     - pytest test_schematic_passes_at_ss_cold; `make booster`, a step of `make test`, on the schematic and the extracted cell
   * - B3
     - On each rising clk edge the bottom plate floated and was pulled 0.19 to 0.26 V below vss, so four devices of boot1 exceeded the limit by up to 0.18 V for under a nanosecond.
     - serious
     - cbot, a quarter of Cb, holds the bottom plate against vss while the line takes its charge. mlow holds the line on the plate until clk rises. mpass, mpg and mnpg have the kit's shortest gate, whose channel holds 0.43 of the charge of a 0.35 µm gate, and the edge pushes that charge onto the line and pg. The least margin left is 15 mV at ss_cold on the schematic, on mpre.
     - pytest test_schematic_passes_at_ss_cold; `make booster`
   * - B4
     - With the switches' summing terminal held at 0.54 or 0.80 V and the plate at 0.147 V, the switches' gates stand 2.18 to 2.54 V above the plate they close onto, in the booster check with `--overload` of 2026-12-20 on the shared boosters. With each booster lifted from its own summing node the figures were 1.85 to 2.47 V.
     - serious
     - open: judged by the integrator's stress check with the OTA in place. A lower lift cannot meet both this limit and 1.40 V of level at ss_cold. The devices of boot1 stay within their limit in these cases.
     - the overload cases of the booster check, boot1 datasheet, section 4; pytest test_booster::test_overload_case_passes, a listed miss in both cases at every corner, each with its check:booster row in signoff/pending
   * - B5
     - The bench's ideal 0.2 ns clock ramps lift top 1.710 V above the line across mpre at ss_cold, 9 mV past the limit, while 0.5 ns ramps leave 15 mV of margin, in booster check runs of 2026-12-20 on the shared boosters.
     - moderate
     - The cell is judged with 0.5 ns ramps, the fastest edge that integrator1's clock inputs may take. The integrator's benches drive its clocks with 0.5 ns ramps. open: the clock drivers of the loop filter, which are not built, must keep to it.
     - pytest test_faster_edge_raises_the_stress_at_ss_cold; `python -m clamp_sizer.checks.booster ... --edge 0.2` (boot1 datasheet, section 4)
   * - B6
     - The first drawn cell, with Cb = 70 fF, reached 1.440 V at ss_cold on its extraction in a booster check run of 2026-12-20, 82 mV below its schematic. The n-well ring and the deep n-well sit on the top node and add 6.7 fF to vss.
     - serious
     - The sizer's Cline for the line and the top node is 11 fF, from the extraction of the 125 fF cell, so Cb is 145 fF for the two switches of a phase. The extracted cell reaches 1.505 V at ss_cold.
     - pytest test_booster_against_hand_value; `make booster`
   * - B7
     - The sizer takes the switch's Ron at the level of the boot1 schematic, which the extracted cell misses by 45 mV at ss_cold, so its Ron and its settling prediction are optimistic by that much drive.
     - moderate
     - open: the settle bench of integrator1 with the extracted boosters judges the settling row.
     - the settling row of the pending list

The findings below came from the integrator1 schematic, its settle, offset and noise benches and its stress check.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix or reason
     - covered by
   * - B8
     - In the normal case the critical switches pass the limit on the rise of their phase at ss_cold. Their gate to bulk reaches 1.739 to 1.795 V as they begin to conduct, since their terminals sit near 0.9 V and their vth, with the body at vss, is near 0.8 V, so gate to bulk counts until the boosted gate already stands past 1.701 V. The per-side boosters also passed the limit at ss_hot, with the Cint switch's gate 1.704 V above its plate. With the shared boosters the worst figure at ss_hot is 1.681 V, and every other corner passes.
     - serious
     - open: a lower vth at ss_cold, a body above vss for the critical switches, or a gate that waits for the channel. A probe of 2026-12-20 in a copy of the project tied the four switches' body to vcm, as in a p-well over deep n-well, and the normal case then passed at every corner, with boot1's mnpg at 1.677 V setting the margin at ss_cold. The body junctions of the switches then conduct forward by up to 0.23 V in the normal case where an output swings below vcm, and by 0.58 to 0.89 V in overload, with 14.9 µA at tt, which no check of the project judges. offset_mc on the schematic went from 47.84 to 49.25 µV, and the overload case still failed at every corner. The switch sizing decks, the booster bench, the area model and three tests assume the body on vss and would change with it. The design is not changed in this edition.
     - pytest test_stress::test_normal_case_passes, a listed miss at ss_cold with the row check:stress:normal:ss_cold in signoff/pending; `make stress`
   * - B9
     - offset_mc misses on the schematic with 367 µV at 3σ against 50 µV. A probe of 2026-12-20 over 8 fixed seeds at tt gave 155 µV σ with the four boot1 cells, 10 µV with ideal gate drives on the same switches and 7 µV with ideal switches. Ideal drives on the CDS switches alone left 59 µV, and on the Cint switches alone 70 µV. The turn-off of boot1 is slow and set by mlow and then mpre, so the mismatch of the two sides' boosters changes how each switch's channel charge splits. A 4 times wider mlow gave 88 µV and took mpre past its stress limit at ss_cold.
     - serious
     - fixed: one boot1 a phase drives the switches of both sides, lifted from vcm, with the phase's complement on clkb, so the line falls to vss as the phase ends. Probes of 2026-12-20 on the 40 seeds of the Monte Carlo at tt gave a 3σ bound of 54.1 µV with the shared boosters on the other phase, 48.3 µV with the complement, 43.2 µV with a 4 times wider mlow as well, which took mpre 38 mV past its limit at ss_cold, and 37.8 µV with an ideal gate edge of 0.5 ns. The same ideal edge through an RC of 3 ns gave 55.9 µV, so the speed of the turn-off sets most of what remains. The signoff run of 2026-12-20 on the shared boosters gave 47.8 µV. A Cs of 12 units with the same OTA gave 83.5 µV rather than less, which the probe did not explain. With the complement, a 2 times wider mbot gave 45.5 µV and left mlow 1 mV inside its limit at ss_cold in the booster check, and a 4 times wider mbot gave 43.4 µV and took mlow's drain to source to 1.785 V at ss_cold, so neither is taken.
     - the item offset_mc/schematic of `signoff run`
   * - B10
     - Row B4 on the integrator. With the integrator in overload, the Cint switch's gate stands 2.10 to 2.77 V above Cint's left plate on p2's rise at every corner, the CDS switch passes the limit at every corner, and the input and DAC gates pass it at ss_hot, ff_cold, ff_hot and fs. The per-side boosters gave 2.02 to 2.38 V on the Cint switch, so neither form holds the overload.
     - serious
     - open: the boost must be limited in overload, or the integrator's swing clamped so that its plates stay within one limit of the boosted line.
     - pytest test_stress::test_overload_case_passes, a listed miss at each of the seven corners, each with its check:stress:overload row in signoff/pending; `make stress`
   * - B11
     - The sizer's settling model is pessimistic. It predicts 0.0254 % at ss_hot for the OTA of 22 tail units, where the settle bench gives 0.000089 %, and 0.4476 % with the tail halved, where the bench gave 0.00080 % on 2026-12-20 and 0.00071 % with the two-cycle settle bench in the two-core `.ci/run` of 2026-12-21. The OTA then carries more current than the settling row needs, and the fault halved_tail_current is not caught. The model adds the switches' R·Cs to the OTA's time constant and takes 80 % of the window for linear settling, and the circuit does better on both counts.
     - moderate
     - open: a settling model fitted to the settle bench would size a smaller OTA, against which the halved tail fails the row. The OTA is not made weaker to catch the fault.
     - the row integrator1:faults:halved_tail_current of the pending list
   * - B12
     - The OTA's flicker noise reaches the sampling rate. Its input-referred flicker density at tt is 2.6e-16 V²/Hz at 2 MHz against a white floor near 1.6e-16 V²/Hz, so the odd aliases of fs fold about as much flicker into the band through CDS as the white part brings. The noise bench gives 2.27 µV of flicker and 3.90 µV of white noise at tt over the 40 samples of noise_mc, 25 % of the power in flicker, where the sizer sets aside a share of 5 %. Its white terms are 12 % high in power, so its total of 4.61 µV lies near the bench's 4.51 µV.
     - moderate
     - open: the noise rows are met with 4.78 µV at the worst corner and 5.25 µV over the Monte Carlo, so the OTA is not changed. The flicker share of the budget should come from .noise of the sized OTA, and a longer input pair would lower the corner.
     - the items noise/schematic and noise_mc/schematic of `signoff run`; integrator datasheet, section 10.3
   * - B13
     - A trrandom source whose steps fall on a pulse edge stops ngspice 45 with a time step too small at the first clock edge, even when the source drives nothing.
     - moderate
     - fixed: the noise sources' knots, and the breakpoints that they set, stand 0.25 ns off the clocks' 0.5 ns grid, so that none meets an edge (integrator datasheet, section 10.2).
     - pytest test_noise_bench::test_knots_miss_the_clock_grid
   * - B14
     - The seven corner runs of the noise row take the seed 1 of `signoff`, so each device draws the same values at every corner, and their figures scatter together. At tt the 42 cycles of seed 1 give a white part of 3.26 µV, where seeds 7 and 11 give 4.00 and 3.36 µV and the 40 samples of noise_mc 3.90 µV. The record keeps a design at the prediction from failing by the scatter, and does not keep a low reading from passing.
     - moderate
     - open: the corner figures are quoted beside the Monte Carlo's mean power in the integrator datasheet, section 10.3, and the row keeps its margin with it. A record long enough that a low reading cannot hide a miss would take the bench past the CI time.
     - integrator datasheet, section 10.3
   * - B15
     - The earlier form of the noise bench divided its white variance by tanh(x)/x = 0.977, the share that held trrandom steps of 2 ns keep behind a pole of 3.8 ns when the switch samples right at a step. Moving the steps by 1 ns changed its figure by 0.8 %, where one pole sampled at an instant would lose 19 %, so the circuit samples over a spread of the steps' phase and the held steps keep the averaged share of 0.845. That form read about 13 % low in power, and in runs of 2000 cycles it read 16 % below the windowed form, within their scatter of 5 % (integrator datasheet, section 10.2).
     - moderate
     - fixed: the windowed linear sources keep 0.937 to 0.945 of the white variance wherever the opening falls between two knots, and the bench divides by that share.
     - pytest test_noise::test_linear_share_against_hand_value and the linear form's static cases against .noise; the items noise/schematic and noise_mc/schematic of `signoff run`

6. Sign-off figures
-------------------

The sizing and sign-off figures of ota1, with the planted fault beside the sizer's prediction, are in the ota1 datasheet, sections 3 to 6. The switch choice and the integrator's sizing are in the integrator datasheet, sections 3 and 4.
