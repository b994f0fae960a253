# vco_lc

vco_lc is the NMOS cross-coupled LC oscillator that drives pa_vmcd. It is not built yet. This page holds the rules that its design must keep, so that the cases found against the plan are not lost before it is drawn.

## Circuit rules

- The pair's gates must not sit directly on the tank nodes. The tank nodes swing about vdd, so a directly coupled gate would see vdd plus the amplitude against its bulk at vss (1.6 V at 1.2 V and 0.4 V amplitude), above the 1.5 V that the kit's model file allows.
- Each gate is coupled from the opposite tank node through a MIM capacitor and biased through rppd. With a coupling divider k and a gate bias Vb, the peak gate-drain voltage is vdd + A (1 + k) - Vb and the peak gate-bulk voltage is Vb + k A. Their sum does not depend on Vb, so the amplitude A must stay under 1.68 V / (1 + 2k) at 1.32 V. Take k of about 0.6 to 0.7 and a bias of 0.9 to 1.0 V that hardly moves with supply, because a bias divided from vdd that suits 1.32 V leaves the tail in triode at ss, 1.08 V, -40 C.
- The divider k is computed with the gate-drain capacitance counted (1 + 1/k) times, because gate and drain swing in antiphase.
- The loop gain of at least 3 at ss, 1.08 V, -40 C includes the coupling divider.
- The tail reference must hold the amplitude inside its window over all 31 corners. An rppd resistor and a diode-connected NMOS spread the current by about 1.9 times, wider than the window allows, so a supply-independent reference or amplitude control is needed.
- The amplitude window is sized against every terminal pair of every device, not only drain-source.

## Load

Every oscillator row is specified at cload = 150 fF on each output. After R and C extraction of the first layout the PA's input presents 81 to 125 fF running and 83 to 90 fF powered down, with 0.79 to 2.4 kohm in parallel while it runs, and its schematic reaches 154 fF at ff_1v32_m40c (design review, rows C2, C3 and S5). The real load therefore lies below the specification's 150 fF at most corners, by up to about 69 fF per side (about 1.6 % higher in frequency on a 2.2 pF tank), and steps by up to 36 fF when the PA sleeps. The oscillator is signed off at cload = 150 fF, its tuning range must also cover the real chain, and an own bench runs it into the extracted pa_vmcd. No padding capacitance is placed inside vco_lc, because the benches already add the specification's 150 fF.
