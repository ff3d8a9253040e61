# Reading .noise with the kit's compiled models

ngspice 45 with the kit's OSDI models repeats some noise source names in the integrated noise plot, for example two flicker entries for one transistor. A raw file of that plot then holds the same variable twice, and measure::read_raw refuses it. The noise bench therefore prints the integrals with `print all` and its post script reads the text.

The per-device totals (onoise_total_DEVICE) of the OSDI devices are not the sum of their own sources, and together they come to 4.9 mV rms against an output total near 0.1 mV. Only the per-source integrals add, in rms, to onoise_total, so the post script groups those by instance path and skips the device totals. It checks the sum of the sources against onoise_total and against its own integral of the output spectrum.

The rppd resistors do make noise. The rtrim resistors give about 31 uV against a hand estimate of 32 uV, and the 1 kohm source gives 1.5 uV against 1.6 uV. No source reads negative.
