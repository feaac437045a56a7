# Logic: the encoder's ones count missed setup at the slow corner

## Symptom

The first run of the flow bench (`signoff sim`, routed netlist with extracted parasitics) gave setup slack -0.883 ns at the slow corner. The ones count ran from the falling-edge capture of d to the rising-edge code register, half a cycle: 3.27 ns on the worst path against 2.39 ns. The release of rst_n also missed recovery on the falling-edge registers by 0.05 ns. Before that, one shared saturating incrementer behind the histogram's 64-way read left 263 endpoints failing setup after global routing.

## Cause

Capturing d on the falling edge (design-review finding DR15) leaves the count half a cycle. A shorter synthesis target gave the same netlist.

## Fix

The capture stays on the falling edge. Four group counts are registered at the next rising edge and their sum at the one after, so a code leaves the encoder one edge later and the sequencer's window flags have three stages. One rising-edge register releases the falling-edge registers' reset. Each histogram bin has its own incrementer. The next flow run gave setup slack +0.413 ns and hold slack +0.105 ns, and 1.34 mW while converting with the sequencer's clock gated too (1.65 mW before), the same in the CI run of 6092c99.
