# Output offset

EMPAL has no offset trim. The GOC integrators store each OTA's offset on their hold capacitors, so an OTA offset reaches vout only through the small residue that the charge equations leave at finite gain. With the product ladder, integrator 6 integrates vout at DC, so in steady state vout is whatever cancels the error at node 6, and only OTA 6 has a weight that is not zero.

| OTA | Offset weight at A = 98 | A = 100 | A = 102 | Switch-charge weight (mV per fC a cycle) |
|---|---|---|---|---|
| 1 to 5 | below 1e-5 | below 1e-5 | below 1e-5 | below 1e-3 |
| 6 | -0.0101 | -0.0099 | -0.00971 | 2.0 |

The weights come from `offset_weights` and `charge_weights` in `empal/ladder.py` on `cells/ladder.spice`, with one gain for each OTA.

## Offset bench

The offset bench (`python3 -m empal.offset`, row output_offset) runs one ngspice deck a mismatch sample, `benches/offset.sp`. It holds the bias, a replica OTA and the six filter OTAs, each with its own trim_load, so every device draws its own mismatch. The deck:

- chooses the code by the search's rule on the replica. Bits are tried MSB first from 1000, and a bit is kept while the replica's gain over the 0.25 V calibration step is below the divider's 102. The preamp and StrongARM are not simulated, so their offset does not move the code here (the cal bench covers them);
- sets the six filter OTAs to that code and reads each input offset in unity feedback, as the output's distance from vcm times 1 + 1/A;
- reads each OTA's gain by AC at 10 Hz.

`empal/offset.py` checks that the printed trials follow the search rule, weights the six offsets at the six gains, and adds the switch charge of integrator 6 through its charge weight. That charge is the nominal figure of the switch_charge bench at the corner (0.022, -0.139 and 0.273 fC a cycle at tt, ss_cold and ff_hot, `signoff sim signoff/empal.toml switch_charge` at each corner, commit 7d4215a), because a transient fine enough to resolve it takes about 18 minutes. Mismatch in the switches' own charge is therefore not in the figure. A sample takes about 16 s.

## Results

From `signoff sim signoff/empal.toml offset --corner tt --samples 30` at commit 276b427, with the drawn cells extracted:

| Figure | Value |
|---|---|
| OTA input offset, 180 OTAs | mean 0.07 mV, sigma 2.39 mV |
| Filter OTA gain at the chosen code | mean 100.8, sigma 1.45 %, 96.7 to 105.1 |
| Chosen codes | 6 (4 samples), 7 (17), 8 (7), 9 (2) |
| OTA 6 share of output_mv | sigma 0.025 mV |
| Switch-charge share of output_mv | 0.044 mV |
| output_mv | mean 0.043 mV, sigma 0.025 mV |
| output_offset, mean +- 3 sigma | -0.031 to 0.116 mV, against +- 15 mV |

The nominal deck gives 0.044 mV at code 7. An earlier version of the bench wrote its own start-up file and so ran without the kit's ngbehavior setting (doc/failures.md); its figures are not used. The error-and-noise model draws its six OTA offsets from the 2.4 mV sigma above (doc/model.md).

## Whole filter

The filter bench prints offset_mv, the mean of vout over the last tone period less the ideal ladder's own mean over the same samples. The ideal ladder's mean is not zero after 2 ms, because its 268 Hz pole pair still rings from the tone's start, and an earlier version of the bench left it in (doc/failures.md).
