# Charge pump: DC solution failed at ff

The operating point of `benches/decks/pfd.sp` failed at ff (-40 °C) with every node at NaN, and a deck with two pump copies failed the same way, while one copy converged. In the first design each trim bit gated both devices of its source and sink stacks, so a cleared bit left the stack midpoint held only by leakage, which is tiny at -40 °C. Only the device next to the steering switches is now gated by its bit, and the rail-side device stays biased, so a cleared bit's midpoint rests at the rail. Both decks now converge at tt, ss and ff with the default DC options, and the currents at code 16 moved by 0.6% or less.
