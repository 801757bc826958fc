# channel bench

## Sequencer left wait for reset under a coarse time step

With a 5 ns maximum time step the channel bench at tt showed the synthesised sequencer leaving wait for its reset state after the twelfth count, so ready never rose, while the same deck at ss_cold and ff_hot ran correctly. Rerun with a 0.1 ns step, the same cells stepped cleanly from wait to ready. The kit's flip-flops resolve their internal nodes in well under a nanosecond, and the coarse step let the simulator carry a wrong internal state across a clock edge. Every bench that clocks the sequencer now limits the step to 1 ns, which took the channel bench at tt from about 50 s to about 3 minutes.
