# The pumps went off a divider edge late

The cold-start runner's loss-of-reference run at ss and ff counted one assertion for each divide ratio: the pumps were still on at the fifth divider edge after the last rising reference edge. The reference count then moved on the falling reference edge and was taken on the rising edge of div, so the pumps went off on the fourth divider edge after the last falling edge. When div lags the reference, that is the fifth after the last rising edge, and the assertion read the pumps on the same edge as the flop that turned them off. In the logic bench vctrl moved 41 mV during the stop.

The fix moves the reference count to the rising edge and takes it into the divider domain on the falling edge of div, which at lock lies two or three ring cycles after the reference edge. The pumps now go off one divider edge earlier, vctrl moves 26 mV, and the runner counts no such assertion at tt, ss or ff.

With the earlier detector a divider running faster than the reference could show one quiet edge, and locked, gated like the pumps, glitched low for one cycle after the 4% frequency step of the loss-of-lock case. locked now falls on the second quiet edge.
