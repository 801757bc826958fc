# Channel bench failures

## Sequencer left wait for reset under a coarse time step

With a 5 ns maximum time step the channel bench at tt showed the synthesised sequencer leaving wait for its reset state after the twelfth count, so ready never rose, while the same deck at ss_cold and ff_hot ran correctly. Rerun with a 0.1 ns step, the same cells stepped cleanly from wait to ready. Every bench that clocked the sequencer as kit cells was then limited to a 1 ns step, which took the channel bench at tt from about 50 s to about 3 minutes.

The blocks of that run are not in the history, so the failing case was rebuilt from the channel bench of commit 10a01bb and the current one. The 10a01bb deck at its own 5 ns step ran correctly at tt (`signoff sim signoff/nespeak.toml channel --corner tt` in a checkout of 10a01bb: held_large_mv 608.7, ready_large_us 1.86, ready_small_us 2.26). The kit-cell sequencer was then driven alone, at tt, with the clk and rst_n of the channel bench and the disc and ack edges that the current channel bench produces for its 16 fC hit (disc high from 3.296 to 6.194 us, ack high from 6.271 to 6.545 us, after a shift of 10 us), at a 5 ns, 1 ns and 0.1 ns maximum step, and the gate netlist in d_cosim was driven with the same waveforms. These development decks are not part of the repository.

| Run | Leaves reset | Leaves idle | ready rises | ready falls | Idle again |
|---|---|---|---|---|---|
| kit cells, 5 ns step | 1.422 us | 3.522 us | 4.758 us | 6.538 us | yes |
| kit cells, 1 ns step | 1.422 us | 3.522 us | 4.758 us | 6.538 us | yes |
| kit cells, 0.1 ns step | 1.422 us | 3.522 us | 4.758 us | 6.538 us | yes |
| d_cosim | 1.523 us | 3.523 us | 4.769 us | 6.544 us | yes |

Every run took wait to ready and back to idle, so the wait failure did not recur with these waveforms at any step. The kit cells, however, left reset one clock earlier than the RTL at every step. In the 0.1 ns run the gated clock of the state machine rose 0.30 ns after clk (1121.30 ns), while the reset synchroniser, clocked by clk, released the state flops only at 1121.54 ns, 0.25 ns after that edge. The count flop still counted on it. The release falls inside the removal window of the kit's flops, so this is a timing race in the gate netlist and not a step artefact, and the transistors resolve it in a way that the RTL does not describe. The same release was seen to split the state. The power bench at a reltol of 1e-3 (1 ns step, tt) left reset with hold_reset low, the bleed flop unset and the clock gate closed, an illegal state, which the state machine leaves only through its default branch to reset, as in the wait failure. At signoff's reltol of 1e-4 the same deck armed correctly.

The channel and threshold benches now run the gate netlist in d_cosim with Icarus (flops with a 1 ns clock-to-q), with kit buffers at its pins, so their figures follow the RTL's order of events. The logic's timing, including recovery and removal of the synchronised reset against the gated clock, belongs to the flow's static timing. The power bench keeps the kit cells at reltol 1e-4, and the power_armed row fails if the channel is not armed at the end of its idle run.

The reset synchroniser's second flop now runs on the falling edge of clk, so the state flops see the release 50 ns away from their gated clock edge. The same isolated deck at a 0.1 ns step on the new gate netlist (tt, a development deck) released reset_sync_n at 1.0718 us, on the falling edge, and armed the channel at 1.4217 us, four state clocks after the release, which is the RTL's order of events.

## d_cosim with Icarus hung

In the CI run of commit 52abf8a the sequencer bench stopped in its ack_early case. Its ngspice process and the Icarus thread that ngspice 45's shim starts sat for 18 minutes with no CPU time, right after the operating point, until the process was stopped by hand, so the bench gave no figure. The shim hands control between the two threads with condition variables that carry no state of their own, and the same decks had run several hundred times without it, so it was taken as a race in the shim, not in the design. A run limit by time is not used in this project, so the hang would have cost the whole CI run.

The channel, threshold, recovery and pileup benches and the sequencer bench now run the sequencer's RTL, with the kit's clock gate model, as a Verilator library built by ngspice's vlnggen (`make sequencer`, build/sequencer/sequencer_cosim.so). Its shim evaluates the model in ngspice's own thread. The gate netlist, which Verilator did not run correctly from the kit's cell models (the channel never left reset, in a development deck), stays in the power bench as kit cells and in the reset test in Icarus, and its timing is the flow's. On the RTL in Verilator the channel bench at tt gave the same held value (628.6 mV) and ready 1 ns earlier (1.769 and 2.269 us), because the RTL's flops have no clock-to-q delay (`signoff sim signoff/nespeak.toml channel --corner tt` before and after the change).
