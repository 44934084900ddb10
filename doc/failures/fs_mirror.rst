Full scale 4% low
=================

The FS-weighted mirror gave 120 uA into the VBN diode at FS = 160 where 125 uA was intended. The reference diode runs with its drain at its gate voltage, while the FS branches see the PMOS diode's drain voltage through their switches, and the difference in drain voltage and switch drop costs about 4%.

The reference diode has 123 units instead of 128, which restores 125 uA at FS = 160 at typical. Full scale is not held by any row, since the trims calibrate every cell against the replica, but the power and output swing budgets assume 4 mA.
