reference_energy, attempt 2: the 32-device driver3
==================================================

What changed
    driver3 cut from 44 to 32 devices: the four input inverters went, and each path has one
    request gate that waits for the other two switches' gates to cross off. The switching
    sequence was that of attempt 1.

Run
    The convert bench at tt on the schematic array, ``build/runs/drv_tt_f1`` (fast range) and
    ``build/runs/drv_tt_f0`` (low-power range).

Figures
    VREF energy a conversion over all 16 cycles, eight DC inputs, fast range, C·VREF²: 105.8,
    109.0, 81.3, 79.1, 78.0, 80.1, 109.8 and 108.0, mean 94.0, against the limit of 16. The
    low-power range gave the same within 0.7.

Details in ``doc/design_notes.rst``, sections "Leaner driver3" and "Reference energy attempts".
