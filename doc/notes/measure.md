# Measurement code

The tx bench writes the antenna port, the clock and the data to port.txt, and its post step reads them with the `scupl` package. The port voltage is v(outp) minus v(outn) into the 100 ohm antenna. Each bit's slot runs from its launching falling clock edge to the next falling edge, as the SCUPL architecture gives it in Bit timing, and the last slot ends one bit period after its edge. The same package serves the model bench, whose long stream goes through `stream_psd`.

## Figures

| Figure | Reading |
|---|---|
| bit_errors | slots whose reading differs from the data at the launching edge |
| fc_ghz | peak of the energy spectrum of the slot, slot mean removed, interpolated |
| width_ns | span between the first and last times the envelope exceeds 10% of its slot peak |
| vpp_mv | greatest minus least port voltage in the slot |
| energy_dbfj | integral of v squared over 100 ohm in the slot, slot mean removed |
| ringing_db | envelope peak over the envelope at the next launching edge |
| rising_residual_db | envelope peak over the envelope at the rising clock edge in the slot |
| extinction_db | least '1' slot energy over greatest '0' slot energy |
| line_psd_dbm_mhz | greatest line between 1 and 20 GHz plus 1 MHz of continuous spectrum, from the mean '1' pulse |
| band_low_ghz_estimate, band_high_ghz_estimate | -10 dB edges of the mean '1' pulse's energy spectrum |

A slot reads as a pulse when its envelope peak exceeds 10 mV. The six pulse figures are printed once for every '1' slot that reads as a pulse, in slot order, and a '1' slot without a pulse is named on standard error and counted in bit_errors.

## Choices that are not obvious

The envelope is the magnitude of the analytic signal of the whole record, padded with a smooth bridge so that the circular transform sees no step at the ends. Content below 1 GHz is dropped, with a raised-cosine edge up to 2 GHz, because the driver's baseline moves by a few millivolts while the tail current is steered. On the first tt run of the whole circuit the full-band envelope rippled by about 5 mV and sat 5 mV above zero between pulses, which would have broken the 10 mV pulse threshold and the 10% width. A synthetic 4 mV baseline step under a pulse moves the width by 16% without the high-pass and by less than 1% with it.

The slot mean is also removed before the centre frequency is taken, because a static offset in a 2 ns window puts its sinc sidelobes on the 8 GHz peak. The removed mean itself shifts the peak of a short pulse by about 17 MHz (a damped sine with tau = 0.15 ns), and the known-answer test computes that shift in closed form.

A '0' slot can hold exactly zero energy, so energies are floored at 1e-9 fJ (-90 dBfJ) before any logarithm. Envelopes are floored at 1 nV for the same reason.

The analytic signal is not local. Where a '1' follows a '1', the envelope at the launching edge already holds some of the next pulse's onset, so ringing_db of those slots reads pessimistic (about 43 dB where the drawn envelope gives 55 dB). A '1' before a '0' reads the residual alone, and the pattern has several.

The reader rejects a file whose time steps depart from their mean by more than 1%, which catches a missing row or a vector that was not linearized, and then resamples onto the exact grid. A record that ends before the last slot does, a clock with a missing cycle, data that does not read as the pattern, an unparsed line, a missing column and a record with no pulse all end the post step with a non-zero exit.

## Spectra

`line_spectrum` gives the single-sided spectrum of random OOK with equally likely bits from one pulse X(f) and the bit period T. The line at n/T carries 2 |0.5 X(n/T) / T|^2 / R and the continuous part is 2 * 0.25 |X(f)|^2 / (T R) per hertz. `stream_psd` takes one periodogram of a whole stream, keeps its lines, and sums its bins into 1 MHz bins centred on multiples of 1 MHz. It refuses a stream shorter than 1 us.

## Tests

The pytest cases in tests/ build their inputs in the test itself, and `tests/synthetic.py` writes whole tx records with the bench's clock and data timing. They cover a damped sine (centre frequency, energy and width against closed forms), a tone of known power, a pulse train against the line formula, Gaussian band edges, a swapped port sign, a '1' followed by a '0' (the falling-edge slot against one cut at the rising edge), unequal pulses and leakage in both orders, truncated, garbled and missing inputs, and an end-to-end record through the post step with a dropped pulse and an extra one. All 76 cases pass. A one-off mutation pass over 28 single-line faults, whose script is not kept, in the code (a factor of 2 in the line formula or the load, swapped edges, signs and worst picks, a missing mean removal, a disabled truncation check) was caught by the tests every time.
