Peaking time against the RC product
===================================

Every shaping time constant is rppd times cap_cmim, so the peaking time should
follow that product from corner to corner. The delay bench measures the
product of one rppd and one cap_cmim unit, the 10 to 90 % rise time of the
CSA, and the shift of the leading edge at half height across each block. A
block delay that follows the product is its tt value times the corner's
product ratio; the rest is the delay that does not follow it.

The range-B capacitors of shaper1 (C1) and of the biquad (Cf and Cx) are
switched by transmission gates whose channel sits near vcm, where the gate
drive is about 0.57 V at slow_cold. They are four times wider now, so their
on-resistance with the switched capacitor stays under 1 ns at slow_cold. In
the first build the biquad's range-B edge at slow_cold was 9.4 ns earlier than
the product predicts, because the slow switches left part of Cf and Cx out of
the path at high frequency. It is now within 1.9 ns. The peaking times at the
locked corners moved by less than 0.5 ns, so the switches were not the cause
of the spread. The peaking times already followed the product within 1 % at
slow_cold and 3 % at fast_hot.

The RC product ratio and the peaking time at each corner (delay bench on the
schematic) are given below. The crossings are set with `--at temp=85` on
slow_cold and `--at temp=-20` on fast_hot.

========================= ============= =========== ===========
Corner                    Product ratio Peaking A   Peaking B
========================= ============= =========== ===========
tt                        1             157.4 ns    295.3 ns
slow_cold                 1.200         187.3 ns    355.2 ns
fast_hot                  0.820         133.5 ns    244.5 ns
ss, wcs, 1.14 V, 85 C     1.222         195.2 ns    364.3 ns
ff, bcs, 1.32 V, -20 C    0.805         125.9 ns    235.8 ns
========================= ============= =========== ===========

The nominal is centred on the locked corners, which leave 5.5 ns and 4.7 ns
to the range-A limits and 4.5 ns and 4.8 ns to the range-B limits. The product
alone puts the crossings at 192.4 ns and 360.9 ns on one side and 126.8 ns and
237.8 ns on the other, so neither crossing can be met without a trim.

The delay of each block that does not follow the product is given below, in
ns, at the two crossings (delay bench on the schematic). A positive value is
later than the product predicts.

=========== ============== ============== ============== ==============
Block       A, ss 85 C     B, ss 85 C     A, ff -20 C    B, ff -20 C
=========== ============== ============== ============== ==============
CSA         -1.2           -1.8           +1.2           +1.2
shaper1     +0.7           +2.0           -0.7           -1.4
biquad      +0.7           +0.1           -0.4           -0.2
driver      +0.7           +1.3           -0.1           -0.8
=========== ============== ============== ============== ==============

The CSA edge sits at 16.3 ns (A) and 23.5 ns (B) after the injection at tt,
with a rise time of 37.7 ns and 48.3 ns. Its edge grows by 1.15 where the
product grows by 1.22, so the CSA must be measured again once its new core is
in.

With the resized CSA core drawn and extracted, the range-A peaking fell to
129.3 ns at fast_hot and 180.4 ns at slow_cold (sign-off run of the channel
configuration before this change), 1.3 ns from the lower limit. The driver's
range-A capacitor went from 4.0 pF to 4.6 pF, and its range-B addition from
4.5 pF to 3.9 pF so that range B keeps 8.5 pF. Range A then spans 131.6 ns to
183.6 ns and range B 243.5 ns to 352.3 ns at the locked corners (`signoff sim
signoff/channel.toml pulse_a pulse_b loop_driver --corner
tt,slow_cold,fast_hot`, CSA core extracted), and the driver keeps 54.0
degrees.
