outmux clock enable timing
==========================

The first clock-side retiming used positive-edge TSPC flops on an inverted
clk followed by two kit inverters. The enable then changed about 230 ps
after the falling edge of clk, which is after the next rising edge at
3.2 GHz, and a partial pulse appeared at the output on enable.

The flops were changed to complementary TSPC stages that capture on the
falling edge of clk directly and drive the gate without a buffer. That
third stage pulled the enable up for a moment on every falling edge while
its precharged input was still low, so a third series PMOS driven by the
inverted first-stage node now blocks the pull-up unless the captured value
is high. At tt the enable rises 72 ps and falls 106 ps after the falling
edge of clk.

The reference was also first gated inside the same AND-OR stage as the
clock. A running reference then changed the pull-up strength of the clock
path and moved the clock pulse widths by 15 ps at 400 MHz. The reference is
now gated by a kit and2 ahead of that stage, so it is held low in PLL mode.
