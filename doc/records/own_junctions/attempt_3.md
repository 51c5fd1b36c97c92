# own_junctions, attempt 3: no floating stack nodes, loaded fast nodes

The test sampler's reference, inner and outer gates now take the pull-up of their clock pfet from a driven select node (`sel`, `samp`), so the floating stack node of attempts 1 and 2 is gone. Every other gate of our own keeps the input that toggles every cycle at the output end of its stack, and an input that changes once in 64 cycles at the rail end, moving while the other device conducts or beside a half-size dummy. Fast internal nodes got gate loads or slower drivers for a fanout near four, and the `tclear` and `tsamp` drivers were halved. The tries and their figures are in the failure record under "Own devices under 1.95 V".

On the stress bench (2026-12-26) the forward bias now reads:

| Corner | Forward bias (mV) | Where |
|---|---|---|
| tt | 55.2 | the core's tie gate over vdd |
| ss_cold | 62.6 | the core's tie gate over vdd |
| ss_hot | 52.0 | the core's tie gate over vdd |
| ss_hot_rc_low | 52.0 | the core's tie gate over vdd |
| ff_hot | 49.9 | the core's tie gate over vdd |
| ff_cold_high_vdd (crossing) | 54.5 | the core's tie gate over vdd |

Before this attempt the same bench read 95 to 112 mV over the corners (run of 2026-12-25). Outside the core the worst node of our own blocks reads 51 mV past a rail at ff_cold_high_vdd (`sel_b`) and 59 mV at ss_cold (`delay_1`), where slow devices answer fast input edges late. The worst of all is the bootstrap switch's tie gate, which its 0.42 um pfet holds at vdd while the precharge lifts the discharge node at track start, and the rise couples through the 2 um nfet's overlap.

## Why zero cannot be reached

A node that a conducting device holds at a rail sits past that rail by the overlap current of an input edge times the holding device's resistance. Every switched node of the design sees such an edge once a cycle, so some junction on it is forward-biased by tens of millivolts at the fast corners whatever the sizes. Both the overlap capacitance and the holding conductance scale with width, and a gate load only divides the kick, so loads and slower edges took the worst node from about 100 mV to about 50 to 60 mV but cannot take it to zero without making every edge slow. This is item X6 of the design review (review after the third landing) and the Junctions row of the architecture's budgets, and the row stays printed with its best figure.
