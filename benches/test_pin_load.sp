* ----------------------------------------------------------------------------
* test_pin_load.sp  the test pin's pad and the datasheet's load on it
* ----------------------------------------------------------------------------
* Included by the whole IP's network and by the detector's benches.

cpad_test_pin test_pin 0 100f
rpin_load     test_pin 0 1meg
cpin_load     test_pin 0 10p
