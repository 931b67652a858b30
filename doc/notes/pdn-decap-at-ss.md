# PDN: decap bank below 2 nF at ss

With 100 decap_unit the VDDQ bank measured 2.01 nF at tt but 1.91 nF at ss, where the gate
capacitance of the thin-oxide NMOS drops about 5 % at 1.14 V and 105 C. The VDD bank of 25 units
fell to 477 pF in the same way. The architecture asks for at least 2 nF and for 500 pF.

The banks are now 110 and 27 units (2.10 nF and 515 pF at ss). The pdn testbench prints the size
of each bank at its corner.
