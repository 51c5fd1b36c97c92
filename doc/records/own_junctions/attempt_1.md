# own_junctions, attempt 1: dummy on the reference gate's stack node

The worst own junction was the stack node of the test sampler's reference NOR (`ref_stack`). In the decimated cycles the select rose about 200 ps after the clock, when the clock pfet at the output end was already off, so the node floated at vdd and took the channel charge of the select pfet.

We added a half-size dummy on that node, driven from a new inverter of the select. The dummy took back part of the charge, but its own driver node went 166 mV below vss on the stress bench at ff_hot (recorded 2026-12-25), worse than the node it was meant to protect. It was not kept.

The attempt moved the forward bias from one node to another. A new inverter is one more switching node, and its output sits past a rail for the same reason as every other (below).

## Why zero cannot be reached

A node that a conducting device holds at a rail sits past that rail by the overlap current of an input edge times the holding device's resistance. Every switched node of the design sees such an edge once a cycle, so some junction on it is forward-biased by tens of millivolts at the fast corners whatever the sizes. The overlap capacitance and the holding conductance both scale with width, so neither wider nor narrower devices remove it. This is item X6 of the design review (review after the third landing) and the Junctions row of the architecture's budgets, and the row stays printed with its best figure. A forward bias of 50 to 100 mV for some tens of picoseconds passes a negligible current, and the node budget of 50 mV past a rail still applies to our own nodes.
