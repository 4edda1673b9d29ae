reference_energy, attempt 1: the first cut
==========================================

What changed
    Nothing yet: the first transistor cut, measured as the baseline. At the end of cycle 14
    every group moved to VCM and then to its track level, so each L half at VREF went VREF to
    VCM to VREF in every conversion. driver3 had 44 devices.

Run
    The convert bench at tt on the schematic array, ``build/runs/base_tt_f1`` (fast range) and
    ``build/runs/base_tt_f0`` (low-power range).

Figures
    VREF energy a conversion over all 16 cycles, eight DC inputs, fast range, C·VREF²: 106.7,
    109.4, 81.5, 79.3, 78.2, 80.4, 111.1 and 108.9, mean 94.4, against the limit of 16. Cycle 15
    alone drew 76.5 to 76.6 at every input. The low-power range gave the same within 0.7.

Details in ``doc/design_notes.rst``, sections "Reference energy of the return to track" and
"Reference energy attempts".
