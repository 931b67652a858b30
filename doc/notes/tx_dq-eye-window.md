# tx_dq bench: eye width cut by the fold window

The first tx_dq run reported a 0.66 UI near-end eye at tt although every crossing fell within 0.08 UI. The
eye measurement folds each bit over -0.5 to +1.5 UI from the start it is given, and the bench passed the
nominal 10 UI latency, so the eye centre sat near 1.3 UI and its right edge was cut at 1.5 UI. The bench now
measures once to find the centre, moves the start to it and measures again.
