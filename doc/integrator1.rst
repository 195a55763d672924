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

5. Sizing equations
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

The offset at 3σ is the sum of two parts, each held to its share of the target less its margin. The switch charge mismatch uses the kit's threshold matching Avt of each device and its oxide thickness, and nsw = 2 switches per side open onto a node that holds integrated charge.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - term
     - equation
   * - charge mismatch of one gate
     - σq = ½ Cox √(Avt,n² Wn Ln + Avt,p² Wp Lp), Cox = 3.9 ε0 / tox
   * - injection offset
     - vinj = 3 √(2 nsw) σq / Cs
   * - OTA offset after CDS
     - vota = 3 √2 Avt,pair / √(Wpair Lpair) / A, with A the gain row's minimum

The settling need at each corner is set by the linear share of the window. The OTA's input pair must give at least the gm below, and the predicted error at every corner must meet the settling error of the specification file.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - term
     - equation
   * - time constant
     - τ = window · linear share / ln(1 / error)
   * - gm need
     - gm ≥ CLeff / (β τ) · (1 + gm margin)
   * - slewing of the worst step
     - t = (Cs/Cint) (2M + 1) VLSB / 2 · CLeff / (Itail / 2), within the slew share
   * - predicted error
     - e = exp(-window · linear share · β gm / CLeff)
