reference_energy, attempt 3: the two-step return to track
=========================================================

What changed
    sar_ctrl moves only the groups away from their track level. At the edge that starts cycle 15
    every M-half group goes to VSS and every L-half group not at VREF goes to VCM; at the falling
    edge inside cycle 15 the L-half groups go to VREF. The differing-bits branch returns the
    higher side's L half from VSS to VCM in its cycle 3. On the 32-device driver3.

Runs
    The convert bench at tt on the schematic array, ``build/runs/fin_tt_f1`` (fast range) and
    ``build/runs/fin_tt_f0`` (low-power range). Later, on the design as it stands (this
    sequence, the comparator's tail cut after the decision in the fast range, and the mirrored
    drawn array), the model bench over all codes, fast range, every corner, runs
    ``build/runs/model_arr`` and ``build/runs/model_step3``.

Figures
    Convert bench, eight DC inputs, fast range, C·VREF²: 79.4, 63.4, 53.8, 53.5, 52.4, 49.7,
    68.2 and 81.6, mean 62.7; the low-power range's mean is 62.7 too. Model, mean over all
    codes: 62.9 to 72.8 over the corners, 67.1 at tt (39.5 in the capacitors with the measured
    Cp, 13.3 in the bottom-plate wiring, 6.2 in the drivers, 8.0 in the comparator's kickback).
    The limit is 16.

Why the limit is out of reach
    On ideal capacitors this switching order draws 39.5 C·VREF² over all codes once the return
    to track is counted, and the published order 39.1. After comparison 1 the higher side's L
    half falls to VSS and must be back at VREF before the next sample; the top plate floats
    through the return, so lifting 64 C from VCM to VREF against the rest of the side costs at
    least 16.4 C·VREF² by itself.

Details in ``doc/design_notes.rst``, sections "Return to track in two steps", "Reference energy
attempts" and "Reference energy by part", and in the datasheet's "Reference energy".
