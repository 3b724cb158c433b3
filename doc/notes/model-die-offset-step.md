# The model's offset step leaves out the loop's own residual

The TGC record fits offset_stage1 and offset_stage2 to the open output offsets of one die (mismatch sample 1 at tt, every block as its schematic) at codes 3 and 4. With them the model steps by +0.40 mV at the rise from code 3 to code 4. The same die was run by hand on the transistors to check that step: the record's offset deck with the loop on (oc_en high) and the inputs at common mode, an operating point at code 3, then a transient of 12 us at a 2 ns step in which fine1 falls and fine2 rises at 200 ns (one ngspice thread, tt, 1.8 V, 27 C).

| Figure | Model (record) | Transistors (hand run) |
|---|---|---|
| Output offset before the rise | 0 mV | -0.638 mV |
| Step, 20 to 30 ns after the rise | +0.402 mV | +0.161 mV |
| Offset 1.8 us after the rise | +0.25 mV | -0.529 mV |
| Offset 4.8 us after the rise | +0.12 mV | -0.582 mV |

The transistor loop settles to -0.638 mV at code 3 rather than to zero. That residual is the integrator's own offset and finite gain referred to the output, and the correction that the loop holds includes it. The rise multiplies everything that reaches stage 2 by A1/A0 (1.420 at tt), so the step changes by the residual times (A1/A0 - 1), which is -0.27 mV for this die and accounts for all but 0.03 mV of the difference. After the rise both decay with the fine2 = 1 corner (a time constant of 3.9 us at tt).

The model has no parameter for the loop's residual, so it gives the step of an ideal integrator. With a residual within 1 mV, the step of a real die can differ from the model's by up to about 0.42 mV.
