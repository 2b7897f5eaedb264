Noise and current plan
======================

In a companding filter a noise voltage on a log-domain node is a relative error
of the current that the expander gives back, so at idle the output noise of the
log nodes scales with the expander's idle current, while the signal is fixed by
the input resistor and the gain. We lower the splitter's quiescent current I_q
and keep R_in, so the modulation index m (peak signal current per side over I_q)
rises and the log-node noise falls with it. The integrators are
pseudo-differential, so each half's states must stay positive, which caps m near
2.1 at 70 MHz.

The library's splitter and expander are still the first cut, with MOS level
shifts on the log nodes and m below 1. They give about 650 µVrms at tt. The plan
below is built in the translinear draft in ``drafts/``, which is not in the
library because it fails THD.

Splitter and expander of the draft
----------------------------------

Each half turns its input voltage into a current through R_in into a virtual
ground held by an npn sense junction. A translinear loop of two junctions splits
that current into a sink i_1 and a source i_2 with i_1 - i_2 = i_in and
i_1·i_2 = I_q². The loop reference is two diodes at I_o, so I_q = I_o/2. Each
side's output is the log of the other half's sink, taken under vcas and buffered
by an npn follower, so no MOS noise voltage reaches a log node. The expander
builds its level reference from the same structure.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - I_q
     - I_o/2, 9.55 µA at tt
     - the expander's idle current sets the log-node noise
   * - R_in
     - 840 Ω rppd, 890 Ω with the source
     - resistor noise falls with R_in, splitter current rises
   * - expander gain G
     - 4/3·I_o over I_q, 25.9 µA idle per side
     - 0 dB with R_in and R_out
   * - R_out
     - 2 kΩ rppd, 667 Ω with the load
     - keeps the output pole near 233 MHz
   * - m at 140 mVpp out
     - 2.12 at low frequency, 2.17 at 20 MHz
     - noise lever, against the pseudo-differential limit of 2.1

The gain is G·(R_out ∥ R_L/2)/(2·(R_in + 50 Ω)) with G = i_out/i_p, so
R_in + 50 Ω = G·667 Ω/2. The idle current of each expander side is
G·I_q = 52.5 µA/m whatever R_in is, so m alone sets the log-node noise and R_in
only trades resistor noise against splitter current.

Figures
-------

Drafted chain with the translinear pair at tt and code 28 (development decks
outside CI, ``.noise`` summed over the individual sources):

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
   * - low-frequency gain
     - 0 dB
     - -0.24 dB
   * - output noise, 1 to 140 MHz
     - 187 µVrms
     - 208.8 µVrms
   * - weak side at 140 mVpp, 20 MHz
     - 2.09 µA
     - 2.15 µA
   * - THD at 100 mVpp, 20 MHz
     -
     - 4.9%
   * - THD at 140 mVpp, 20 MHz
     -
     - 7.8%

The noise shares were splitter 31%, biquad B 25%, biquad A 24%, first order 8%,
expander 7.5% and the load 4%. The THD misses the limit because the inverted log
makes each output depend on the product i_1·i_2, which moves by ±4% over a
tone. The next try splits the input differentially by KCL and lets the product
loop act on the common mode only.
