# Strobe delay paired with the wrong DQS edge

The centring search of the `psij` bench first paired each DQS edge with the next strobe edge
after it. At code 127 the strobe path takes about 1.45 ns at tt, longer than the 1.25 ns DQS
period, so the next strobe edge belonged to the DQS edge before and the delay read 195 ps.
The search then took code 0 for an eye centre that code 57 reaches.

The strobe path drops no edge, so the n-th strobe edge now pairs with the n-th DQS edge, and
a spread of more than a tenth of a period between pairs stops the bench. The TIE pairs its
edges through the chain delay of the dc test (`latency`), which holds past a period as well.
