Integrator1 rules for the parts not built yet
=============================================

1. Scope
--------

The first integrator is specified by the locked limits of integrator1 and planned in the project's architecture document. Only its OTA, ota1, is built so far. This document holds the rules that the integrator's ports, switches and benches must follow when they are built. Each rule answers a case of the second review of the plan, and each case stands on signoff/pending under the row that it threatens until the part is built and the row is met.

2. Ports
--------

The outputs outp and outn are taken from the OTA side of the Cint switches, not from the right plates of Cint. A next stage with bottom-plate sampling opens its input switches on p2d, after the Cint switches have opened on p2. Its channel charge then lands on the OTA output, which is driven, and not on a floating Cint plate, where it would stay as integrated error that CDS does not cancel.

The offset bench loads the outputs with the next stage's clocked input switches and sampling capacitors, switched on p2 and p2d, so that offset and offset_mc see this charge.

3. Switches
-----------

The CDS feedback switch and the Cint switch are sized by solving their on-resistance at ss_cold and their charge-injection mismatch at tt together, before Cs is fixed. A minimum lvt transmission gate (nfet_01v8_lvt 0.42/0.35 and pfet_01v8_lvt 0.84/0.35) has 27.3 kOhm at 0.9 V at ss_cold, where the NMOS is off. With Cs = 2 pF this would be a time constant of 54.6 ns, against the 15 ns or less that the 200 ns window leaves beside the OTA's own settling. The resistance comes from the ss_cold run of the offset budget, which the pytest case test_offset_sets_cs_at_the_default holds to 27.3 kOhm. The offset budget with two such gates per side sets Cs at 3.915 pF, where the time constant at ss_cold with high MiM is 121 ns, as `clamp-sizer size specs/integrator1.toml` prints. Widening the gate raises the injection mismatch as the square root of its gate area, so a wider gate needs a larger Cs and more OTA current. Where the current or area limit then fails, these two positions use small lvt NMOS switches with boosted gates.

4. Benches
----------

The settle bench prints error_pct as 100 |v(200 ns) - v(settled)| / |settled step|. The settled step is the change of the output caused by the residue alone and excludes the stored state, so a larger stored state cannot make the row easier. A settled step that is off Cs/Cint times the residue prints a failing figure.

The noise bench adds each device's flicker noise to vn_uv. The flicker density comes from .noise at each phase's operating point, is shaped and folded by the CDS sampling, and is integrated to the 1 kHz band. The transient sources built with trrandom carry the white part only, because trrandom cannot make a 1/f spectrum. The addition is tested on a case where flicker noise dominates.

The vamodel bench prints settle_diff_pct as 100 |e_model - e_extracted| / |e_extracted|. Each e is the settling error at 200 ns relative to that circuit's own settled step, so a model that settles too fast or too slowly fails by the ratio of its error to the circuit's.
