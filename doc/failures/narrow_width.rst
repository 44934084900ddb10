Small cells short of current
============================

In the first operating point of the array at typical, cell 0 gave 32.2 uA against 38.4 uA and cell 7 gave 383.7 uA against 390.2 uA. Cell 0's quarter sources are 1.38 um wide, where the kit's nfet_01v8 loses an effective width of about 0.23 um, so the small cells fell short by up to 16% against a wide reference diode.

Every current source (the cells' quarters and the VBN diode) now has 0.23 um added to its drawn width. Cells then lie within 2% of their steps at typical, well inside the 7.5% trim range.
