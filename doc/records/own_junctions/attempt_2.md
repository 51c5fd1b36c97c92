# own_junctions, attempt 2: smaller pfets and a gate load on the reference gate's stack node

This attempt worked on the same node as attempt 1, the floating stack node of the test sampler's reference NOR (`ref_stack`).

A small discharge device on the node, gated by the clock, was tried first and made the node worse (2.12 V across a device). We then shrank both pfets of the stack and hung a gate load on the node, so that the select pfet's channel charge met more capacitance. On the stress bench at ff_hot (recorded 2026-12-25) the forward bias fell from 163 to 102 mV as the pfets shrank, and 102 mV was kept. The own rows of 2026-12-25 read 95 to 112 mV of forward bias over the corners.

The kick on a floating node is set by the ratio of the channel and overlap charge to the node's capacitance, and both grow with width, so shrinking the devices could not take it much further. The node itself was removed in attempt 3.

## Why zero cannot be reached

A node that a conducting device holds at a rail sits past that rail by the overlap current of an input edge times the holding device's resistance. Every switched node of the design sees such an edge once a cycle, so some junction on it is forward-biased by tens of millivolts at the fast corners whatever the sizes. This is item X6 of the design review (review after the third landing) and the Junctions row of the architecture's budgets. Removing the floating stack nodes (attempt 3) leaves the driven nodes, and those still read tens of millivolts.
