# rx_dq: vref shift at a burst start with fast passives

The sampler bench's burst run moved vref by 2.297 mV at the crossed corner ss_bcs, against the 2 mV
of the vref_burst_shift row (`signoff sim corners/crossed.toml sampler --samples 0 --corner ss_bcs`,
commit f0b5152, schematic). The same run gives 1.90 mV at ss.

ss_bcs differs from ss only in its passives. The shift is the 230 fC that the eight preamp inputs draw
at the turnaround, over the vref decoupling, and that decoupling is cap_cmim, which the kit scales by 1.1
at wcs and by 0.9 at bcs. The ratio 1.1 / 0.9 takes 1.90 mV to 2.32 mV, close to what was measured, so
the row is met at ss only because the locked slow corner also carries the slow capacitors. At typical
capacitors the ss shift would be about 2.1 mV.

Thirteen units a DQ (17.6 pF) in place of ten would bring ss_bcs to about 1.8 mV. That lengthens the
DAC settling time constant from about 1 us to 1.3 us, which the read centring's wait after a code step
has to follow, and it needs the sampler bench's twenty mismatch samples at ss to be run again. We have
not made the change. The miss is listed as crossed_sampler_ss_bcs in the open items.
