"""The jitter budget of the ADPLL (architecture section 3, Jitter): each random source's phase noise at
6.5 GHz, shaped by the calibrated closed loop and integrated from 10 kHz to 100 MHz. Every figure is an
estimate: a model built from schematic sensitivities (the DCO's impulse sensitivity from charge kicks)
and device noise (ngspice .noise at the circuit's bias points), never the jitter of a noiseless run.

  spectra.py   the equations: loop, quantization, impulse sensitivity, integration (no simulator)
  isf.py       the DCO's impulse sensitivity from charge kicks in one transient of the transistor DCO,
               against the same deck unkicked
  devnoise.py  the ring's device noise: .noise at its bias points over the cycle
  edges.py     the reference and feedback paths' edges: .noise and .op in each stage's transition
  jitter.py    the budget at a corner: runs the decks, shapes and sums the terms (benches/model.py calls it)
  plot.py      phase noise by source (docs/phase_noise_by_source.png, make jitter-plot)
  tests/       the equations on known spectra and a known loop (make test-budget)
"""
