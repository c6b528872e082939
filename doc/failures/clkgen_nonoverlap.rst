Clock phases overlapped too little at ff_hot
============================================

The first clock generator guarded each phase with a 150 um res_high_po
resistor into a 5 x 5 um MIM capacitor. The clkgen bench gave a non-overlap
of 4.79 ns at ff_hot on the schematic, below the 5 ns that the bottom-plate
switches need, while the early lead was 3.25 ns.

The gate delays around the loop shrink at ff_hot, so the RC guard alone must
carry nearly the whole gap there. The guard and early-lead resistors were
lengthened and the capacitors made smaller, to keep their charge per cycle
down. The same bench now gives 6.86 ns of non-overlap and 4.44 ns of early
lead at ff_hot.
