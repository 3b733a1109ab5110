# vco_ring layout: converter NMOS input's second drain left open

The first LVS of the drawn ring reported 22 NMOS in the layout against 21 in the schematic and an
unmatched net holding one source/drain of the tuning converter's NMOS input (XMn). The Metal2 line
that joins that device's drains ran from its first drain only to the ndrain jumper, which sat between
the two drains, so the second drain's via had nothing to land on. The same via pad failed M2.d
(area).

Fix: the line now spans every drain via and the jumper. LVS then matched (71 devices, 12 ports).
