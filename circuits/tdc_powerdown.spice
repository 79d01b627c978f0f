* power-down driver for both front ends
.subckt tdc_powerdown PD PDO VDD VSS

* PD holds every front end flip-flop reset, so C1 and C2 stay in reset and the
* comparator clocks stop. The sources keep running into their dumps, because
* cutting I1 at its cascode drops its 8 um source into triode, and the channel
* charge it gives back on wake-up pulls VBP 60 mV off level for about 0.7 us.
* The channel clock is not gated here, because a gate delays the front end's
* clock behind the logic's and the logic's SYNC then races the end flip-flop.
xbuf   PDO PD VDD VSS sg13g2_buf_2

.ends tdc_powerdown
