Logic status fail bit
=====================

The first register block read the fail bit of the status register from the
sequencer alone, through the clk to pclk crossing. With clk dead the
watchdog raised the fail port 5 us after reset release, but the status
register read 0x48 (clock fail set, fail clear), so software polling the
fail bit would have missed the failure. The logic bench case dead_clock found
it.

The fail bit of the status register is now the OR of the sequencer's fail,
taken through the crossing, and the watchdog's clock fail, which already
lives in the pclk domain. The same case now reads fail and clock fail
together without clk.
