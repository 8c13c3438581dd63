# Output offset

EMPAL has no offset trim. The GOC integrators store each OTA's offset on their hold capacitors, so an OTA offset reaches vout only through the small residue that the charge equations leave at finite gain. With the product ladder, integrator 6 integrates vout at DC, so in steady state vout is whatever cancels the error at node 6, and only OTA 6 has a weight that is not zero.

| OTA | Offset weight at A = 98 | A = 100 | A = 102 | Switch-charge weight (mV per fC a cycle) |
|---|---|---|---|---|
| 1 to 5 | below 1e-5 | below 1e-5 | below 1e-5 | below 1e-3 |
| 6 | -0.0101 | -0.0099 | -0.00971 | 2.0 |

The weights come from `offset_weights` and `charge_weights` in `empal/ladder.py` on `cells/ladder.spice`, with one gain for each OTA.

## Offset bench

The offset bench (`python3 -m empal.offset`, row output_offset) runs two ngspice decks a mismatch sample. The first, `benches/offset.sp`, holds the bias, a replica OTA and the six filter OTAs, each with its own trim_load, so every device draws its own mismatch. The deck:

- chooses the code by the search's rule on the replica. Bits are tried MSB first from 1000, and a bit is kept while the replica's gain over the 0.25 V calibration step is below the divider's 102. The preamp and StrongARM are not simulated, so their offset does not move the code here (the cal bench covers them);
- sets the six filter OTAs to that code and reads each input offset in unity feedback, as the output's distance from vcm times 1 + 1/A;
- reads each OTA's gain by AC at 10 Hz.

The second, `benches/offset_charge.sp`, simulates the residual switch charge into node 6 at the chosen code and the corner. It holds the six integrators and the 13 input branches of `cells/ladder.spice` with their switches, the phase generator and the bias. The source side of every branch is on vcm, so no loop closes, except that c56 keeps o6 as its source and OTA 6 drives its own load. The reset is released in phase 1, and o6 is read at the end of the next three phases 1. Each of the two steps is the charge left at node 6 in one cycle over ci6. The runner passes the capacitor values of `cells/ladder.spice` to the deck and fails when the deck and the ladder name different capacitors.

`empal/offset.py` checks that the printed trials follow the search rule and that the two steps of the charge deck agree within 1 uV (0.018 fC). It takes the share of OTA 6's own offset out of their mean, weights the six offsets of the first deck at the six gains, and adds the charge through the charge weight of node 6. The known-answer test feeds an output step for a given charge and checks vout = q / c65, the balance of node 6 at DC.

The choices behind the charge deck are these:

- The other five integrators must be there. Integrator 6 alone, with its branch on vcm, left -0.087 fC a cycle at tt, and 0.013 fC with the other five as in the switch_charge bench, which share its phases, vcm and bias (development copies of both decks with the models of tt and no mismatch, commit 2e01ebb). The rest of the ladder's switches as bare loads on the phases moved the lone figure by 0.005 fC only, so it is the shared vcm and bias, not the edge rate, that matters.
- OTA 6 in the charge deck is a draw of its own, so the deck reads its offset in reset, where the OTA is in unity feedback, and the runner removes that offset's share through the charge equations of integrator 6 alone (-0.0098 Cu per volt at A = 100). OTA 6 of the first deck is then counted once, through its offset weight. A 1 mV source in series with the charge deck's OTA input moved the step by 0.38 uV at tt, 0.014 Cu per volt, so about 30 % of that share is left in the charge, 0.005 fC at the 2.4 mV offset sigma.
- The mismatch of the switches' charge comes from the row's own samples. Every sample's charge deck draws the mismatch of its own switches and capacitors, so the spread of output_mv over the 30 samples holds it. A figure from the kit's mismatch parameters would need a model of how each switch's channel charge splits between its nodes, which depends on the edge rates and impedances that only the transient has.
- The deck keeps the switch_charge bench's reltol of 1e-5. At 1e-4 it runs 2.5 times faster, but one mismatch sample at tt stepped by -47.8 uV in its only cycle, against 1.4 uV in each of three cycles at 1e-5. Reads that begin 2.4 us after the release gave a first step 1.7 uV off the second in two samples, so the reads begin a whole cycle after it.

## Results

The first deck gave these figures in `signoff sim signoff/empal.toml offset --corner tt --samples 30` at commit 276b427, with the drawn cells extracted. The deck is the same now, but the OTA and the bias have been redrawn since, so the next 30-sample run renews them.

| Figure | Value |
|---|---|
| OTA input offset, 180 OTAs | mean 0.07 mV, sigma 2.39 mV |
| Filter OTA gain at the chosen code | mean 100.8, sigma 1.45 %, 96.7 to 105.1 |
| Chosen codes | 6 (4 samples), 7 (17), 8 (7), 9 (2) |
| OTA 6 share of output_mv | sigma 0.025 mV |

The error-and-noise model draws its six OTA offsets from the 2.4 mV sigma above (doc/model.md).

The charge deck was run at commit 105126f with `signoff sim signoff/empal.toml offset --corner C --samples N -j 1`, the first N of the row's fixed seeds. The nominal column comes from a copy of `signoff/empal_core.toml` in build/ that adds the bench and the schematic cells it needs (tgate, nonoverlap and the kit's logic cells), where it has no mismatch row and so runs once without mismatch (`signoff sim COPY offset --corner C`, same commit).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Samples | 4 | 2 | 2 |
| Switch charge at node 6, samples (fC a cycle) | -0.050 to 0.022, sigma 0.031 | -0.175, -0.139 | 0.167, 0.180 |
| Switch charge at node 6, nominal (fC a cycle) | 0.0017 | -0.141 | 0.220 |
| OTA offset share of output_mv (mV) | -0.040 to 0.013 | -0.033, 0.013 | -0.034, 0.013 |
| output_mv (mV) | -0.088 to 0.004, mean -0.052, sigma 0.039 | -0.337, -0.311 | 0.300, 0.374 |
| output_offset, mean +- 3 sigma (mV) | -0.169 to 0.065 | -0.380 to -0.268 | 0.179 to 0.494 |
| Nominal output_mv (mV) | 0.004 | -0.282 | 0.440 |

Four more samples of another draw at tt (the same command with `--seed 2`) gave -0.068, 0.052, -0.084 and 0.051 fC and output_mv of -0.158, 0.115, -0.193 and 0.128 mV. Over the eight samples the switch charge has a sigma of 0.053 fC, three times the 0.016 fC that the design review estimated from the switch sizes, and output_mv has a mean of -0.039 mV and a sigma of 0.116 mV (mean +- 3 sigma -0.39 to 0.31 mV), so the switches' mismatch now sets the spread, ahead of OTA 6 (0.025 mV). The nominal charge at ss_cold agrees with the -0.139 fC of the switch_charge bench (sim switch_charge ss_cold, commit 7d4215a). At tt and ff_hot the deck gives less than that bench (0.011 and 0.248 fC, design review finding 29), which lumps each integrator's branches into one capacitor and leaves o6 without its c56 load. The figures lie well inside the +- 15 mV of output_offset at every corner. A sample takes 4.9, 5.1 and 5.5 min at tt, ss_cold and ff_hot on one thread with the machine shared, nearly all of it in the charge deck. The row's 30 samples at tt were not run here.

## Whole filter

The filter bench prints offset_mv, the mean of vout over the last tone period less the ideal ladder's own mean over the same samples. The ideal ladder's mean is not zero after 2 ms, because its 268 Hz pole pair still rings from the tone's start, and an earlier version of the bench left it in (doc/failures.md). The mean is not a settled offset either. The switch charge that starts at the reset's release, about -5 fC a cycle at each Ki-89 node, has no weight at DC but rings through the slowest pole (time constant 204 cycles), and it sets the -1.4 mV that the filter prints at tt with or without the tone (doc/failures.md, "Unsettled mean of vout").
