# Logic: Vref centre pulled to the tip of a clipped eye

In the case where every run is clipped, the first read_centring centred at Vref code 16 and fine
code 7 and reported a closed run, against an eye centred at Vref code 29 with its run clipped at
fine code 0. The logic took the rows whose runs fail at both ends as the passing rows. A clipped eye
narrows towards its top and bottom until its runs no longer reach code 0, so the only closed rows
were at the eye's tip, and their middle set the Vref centre.

The Vref centre is now the middle of all rows that pass at any code, and whether the run is closed
is judged on that centre row when it is swept again. The case then centres the widest clipped run
at fine code 31 (the model's run spans 0 to 64) and Vref code 28.
