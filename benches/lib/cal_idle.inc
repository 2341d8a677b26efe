* Self-tuning trim idle, as while the receiver listens: cal, busy and osc_en low;
* the clocks and the bank's ready level each load a logic input (10 fF, 1 Gohm)
vcal cal 0 0
vbusy busy 0 0
vosc_en osc_en 0 0
cclk_lo clk_lo 0 10f
cclk_if clk_if 0 10f
cready ready 0 10f
rclk_lo clk_lo 0 1g
rclk_if clk_if 0 1g
rready ready 0 1g
