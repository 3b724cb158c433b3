# The register and model run needs an input that the offset loop passes

The register and model run of the logic bench reads the model's gain one clock after each code is taken, as the ratio of the output to a 2 mV DC input. With the offset loop on (oc_en high), the first operating point already settles the loop on that DC input, so the output starts at zero and every check would fail. A DC input applied after the operating point would still be taken out with the loop's time constant of about 5 us, which is longer than the 4 us sequence but close enough to cost several dB.

The input now has a polarity source. It is zero at the operating point, then positive for the first half of each four-clock segment and negative for the second, so the loop integrates almost nothing over a segment. The checks sit 1.5 or 3.5 clocks into a segment, at least half a clock away from the polarity edges, and input_sources fails when a schedule puts a check closer. What is left is the loop's integral over part of a segment. It is largest where a reset cuts a segment of a high code short, so that the following low code starts with a correction sized for the high one.

`signoff sim signoff/gainstep.toml logic` (model defaults, hp0_hz = 30 kHz) gave no failed check. The largest distance from the law was -0.201 dB, at code 5 after a reset. The same sequence run by hand with oc_en low gave -0.060 dB there, which is the distance of the default block gains from the law. The bench's tolerance is 0.3 dB.
