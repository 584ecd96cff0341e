* ==============================================================================
* csa_bias.spice -- bias lines and their filters for csa_core
* ==============================================================================

.subckt csa_bias ib pbf ibf pcasf freff ncasmf nf vdd vss

* ------------------------------------------------------------------------------
* Bias from ib
* ------------------------------------------------------------------------------
* Every NMOS copy of ib carries the same rppd drop as the folding sinks, so
* the large ratio still holds. xrb0 is 3.5 % shorter than the sinks' ratio
* asks, which takes 27 uA off each folding sink and so off each cascode branch
* (0.15 mA for negative and 0.165 mA for positive charge at tt). The sinks and
* loads then make less noise, and the copies' resistors follow xrb0, so the
* tail and pcas keep their currents.
*
* A bias current times rppd grows with heat while the saturation voltage it
* has to cover grows more slowly, and the 50 mV margin on top of it not at
* all. The drops that set the load mirror (xrp3) and the folding node (xrfr)
* are therefore clamped by a diode and resistor in parallel. The clamp takes
* at most 3 % of the current at -20 C, where the full drop is needed, and up
* to a quarter as the threshold falls with the fast process and 85 C.
xmbias  ib     ib     sb0    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ unit, 10 uA
xrb0    sb0    vss    vss    rppd  w=1u   l=66.9u b=0                  $ 17.4 kohm, 0.17 V
xmbp    pb     ib     sb1    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ unit, 10 uA
xrb1    sb1    vss    vss    rppd  w=1u   l=66.9u b=0                  $ matches xrb0
xmpb    pb     pb     vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ PMOS unit, 10 uA
xmbc    pcas   ib     sb2    vss  sg13_lv_nmos  w=4u    l=0.5u ng=1    $ half unit, 5 uA
xrb2    sb2    vss    vss    rppd  w=1u   l=133.8u b=0                 $ twice xrb0
xmpcd   pcas   pcas   sp3    vdd  sg13_lv_pmos  w=10u   l=0.5u ng=1    $ load cascode replica, 5 uA
xrp3    vdd    sp3    vss    rppd  w=1u   l=180.8u b=0                 $ 47 kohm, 0.235 V across the load mirror
xmpk    pk     pk     vdd    vdd  sg13_lv_pmos  w=40u   l=0.5u ng=4    $ clamp, wide for a low Vsg at ff and 85 C
xrpk    pk     sp3    vss    rppd  w=1u   l=35u b=0                    $ 9 kohm, softens the clamp
xmpf    nf     pbf    vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ unit, 10 uA
xmnf    nf     nf     vss    vss  sg13_lv_nmos  w=8u    l=0.5u ng=2    $ follower sink reference

* Folding-node reference and m-side cascode gate
* One unit current sets fref across xrfr and, one cascode Vgs above it, the
* gate of the m-side cascode, so foldm sits near fref without a booster.
xmpr    ncasr  pbf    vdd    vdd  sg13_lv_pmos  w=8u    l=0.5u ng=1    $ unit, 10 uA
xmcr    ncasr  ncasr  fref   vss  sg13_lv_nmos  w=40u   l=0.3u ng=4    $ current density of xmcm
xrfr    fref   vss    vss    rppd  w=1u   l=150u b=0                   $ 39 kohm, sink drop plus 0.2 V
xrfk    fref   fk     vss    rppd  w=1u   l=488u b=0                   $ 127 kohm, softens the clamp
xmfk    fk     fk     vss    vss  sg13_lv_nmos  w=4u    l=4u   ng=2    $ clamp, long, so it stays off until the threshold falls

* ------------------------------------------------------------------------------
* Bias line filters
* ------------------------------------------------------------------------------
* Noise on the tail gate moves the tail node, which reaches the input through
* the pair's gate-source capacitance. Noise on fref moves both folding nodes,
* which reach the input through the pair's gate-drain capacitance. Each line is
* therefore filtered near 30 kHz. A lower corner needs a longer resistor, and
* the gate leakage of the capacitor and of the gates it feeds then shifts the
* bias (12 mV on ibf at fast_hot already).
* At 1 MHz pbf follows vdd only through xcpf against the tail's gate-drain
* capacitance, and the tail turns the shortfall into common-mode current that
* reaches the output, so this line carries twice the capacitance. Its resistor
* is 0.30 Mohm rather than half, because the tail's own gate leakage flows
* through it too, and 0.25 Mohm took 2 mV of CSA saturation margin at
* fast_hot_low.
xrpf    pb     pbf    vss    rppd  w=0.5u l=577u b=0                   $ 0.30 Mohm, pbf within 0.1 mV of its dc with 0.5 Mohm
xcpf    vdd    pbf    vdd    vdd  sg13_lv_pmos  w=480u  l=4u   ng=48   $ 22 pF, short fingers for low channel noise
xrnf    ib     ibf    vss    rppd  w=0.5u l=960u b=0                   $ 0.5 Mohm
xcnf    vss    ibf    vss    vss  sg13_lv_nmos  w=200u  l=4u   ng=20   $ 9 pF
xrcf    pcas   pcasf  vss    rppd  w=0.5u l=960u b=0                   $ 0.5 Mohm
xccf    vdd    pcasf  vdd    vdd  sg13_lv_pmos  w=200u  l=4u   ng=20   $ 9 pF
xrff    fref   freff  vss    rppd  w=0.5u l=960u b=0                   $ 0.5 Mohm
xcff    vss    freff  vss    vss  sg13_lv_nmos  w=240u  l=4u   ng=24   $ 10 pF, low gate voltage keeps leakage small
xrcr    ncasr  ncasmf vss    rppd  w=0.5u l=960u b=0                   $ 0.5 Mohm
xccr    vss    ncasmf vss    vss  sg13_lv_nmos  w=240u  l=4u   ng=24   $ 11 pF

.ends csa_bias
