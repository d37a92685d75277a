* The cells of bench peak
* pa_core, extracted by the project
* pa_core
.subckt pa_core drain_a drain_b gate_a gate_b vcas vss
.ends pa_core
