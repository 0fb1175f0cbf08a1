# Noise bench read its column and amplifier terms at a collapsed operating point

## What failed
The model's read noise at ff_hot (0.63 mV at the photodiode) was 15% below the noise bench's estimate (0.73 mV). The difference lay in the column and amplifier terms.

## Cause
In the read phases of bench/noise.sp the hold node floats at DC, so its operating point settled at 0.04 V instead of the boosted dark level near 1.5 V. The column sat at 1.03 V, the hold-to-column gain read 0.50 instead of 0.98, and the bench divided the column and amplifier noise by that gain. In the amplify phase the summing node was tied to vmid by its DC inductor, so the OTA ran open loop at DC and out sat at 0.74 V.

## Fix
A DC-only inductor (open above 1 kHz, as the others) holds the hold node at the level sampled in the first phase plus 0.98 of the plate step, and is opened through 1e15 Ohm while sampling. The summing node's inductor now closes the loop from out, so out sits at its reset level. At ff_hot and 70 C (signoff sim, extracted pixel and amplifier) the column node now reads 2.40 V, the gains 0.978 and 0.974, and the estimate 0.64 mV rms, within 1% of the model.
