Jitter budget: the MASH term
============================

The budget adds the MASH's quantization jitter to the random jitter in power (``tj_ps``). The term is taken from
the ratio sequence that the logic's own MASH makes in lock, so it carries the lock-mode dither and the limit on N
as the RTL has them, and it follows any change to the dither without an edit to the budget.

Method
------

The budget bench builds the model (``model/``, with the logic from ``rtl/``) in Verilator and runs it once on the
budget's own loop values at the bench's channel (FCW 47 + 1/64), with the DAC off and no coupling. The loop closes
at once from the preset, and 400,000 feedback periods after the first 10 us are kept. We then take:

- the phase error at the PFD, 2π · 2 · Σ (N − FCW/2) rad of the oscillator at each reference edge, because each
  ratio counts divider-input periods of two oscillator periods;
- its one-sided spectrum from one Hann-windowed transform of the whole sequence, a straight line removed first
  (bins of 250 Hz);
- that spectrum times \|L/(1 + L)\|² of the linear loop, integrated over the bins from 10 kHz to 50 MHz
  (``mash_jitter_ps``).

The model's phase record over the same span (eight samples a reference cycle) goes through the same spectrum and
band (``model_mash_ps``). The closed form of an undithered MASH 1-1 is still printed (``mash_undithered_ps``).

The loop values are the budget's fits at the corner. C_p includes the load that the running oscillator and the
idle pump add at V_prop, as in the model. The model run takes the PFD's reset width from the budget's overlap run
and leaves the chain's delay by ratio, the DAC and the coupling at the model's plan values. With the model bench's
own fit at tt (below), zeroing the chain's delay by ratio moved the model's figure from 5.849 to 5.852 ps, and
equal up and down currents with no offset charge to 5.870 ps, so neither is worth a chain run here.

Results
-------

Budget bench at tt (``signoff sim signoff/nukspur.toml budget --corner tt`` at 1dcd3b0, schematic fits, the
model run with that commit's RTL):

.. list-table::
   :header-rows: 1

   * - Figure
     - ps rms, 10 kHz to 50 MHz
   * - MASH term from the RTL's ratio sequence (``mash_jitter_ps``)
     - 5.91
   * - Model's phase record, same run (``model_mash_ps``)
     - 5.80
   * - Closed form without the dither (``mash_undithered_ps``)
     - 4.09
   * - Random jitter, an estimate from device noise (``rj_ps``)
     - 0.80
   * - Random and MASH jitter (``tj_ps``)
     - 5.97

The budget reads 1.9 % above the model. The loop there has 2.14 MHz of bandwidth and 56.9° of margin. The model
bench's own parameters at tt (its parameter file of c180734, schematic fits), run alone at FCW 47 − 1/64 with the
DAC off and no coupling for 4 ms, gave 5.85 ps from the phase record and 5.97 ps from its ratios through that
fit's linear loop, 2.1 % apart.

The dither doubles the quantization error's power. In a MASH 1-1 the feedback phase is the second stage's
quantization error, first-differenced. The whole-word dither, uniform on one word and first-differenced into the
second stage, adds an error of the same variance with the same shaping, so the closed form of the undithered MASH
reads √2 low (4.09 against 5.91 ps).

The MASH stage adds about 50 s of CPU a corner: 16 s for the load run at V_prop, 29 s for the model's build and
run, and a few seconds to read the 3.2 million phase samples and transform them. The whole bench took 285 s of
CPU at tt.

Design failures
---------------

- The budget's MASH term came from the closed form of an undithered MASH, so it read 4.3 ps at tt against the
  model's 5.85 ps. We now take it from the logic's own ratio sequence, as above.
- The budget's tests compared jitter in seconds with ``pytest.approx`` and its default absolute tolerance of
  1e-12, which passes any value near a picosecond, so those checks could not fail. Every comparison in the budget's
  tests now sets ``abs=0``.
- The first bench run stopped because the kept ratios were one more than an even count, so the spectrum's last bin
  fell one bin short of 50 MHz. The bench now keeps exactly 400,000 ratios, and a spectrum that ends within one bin
  of the band's top is accepted.
