# Model ahead of the transistors on a near-Nyquist tone

On the 64 words of `make converter-sine` the first model converted the held plate samples of the transistor converter with an SNDR of 61.59 dB at tt and 61.86 dB at ff_hot. The transistor converter gave 59.66 and 59.63 dB on the same words. Both came from `signoff sim` of `converter_sine` at commit 734f344, with the extracted comparator and switches and the schematic array and drivers, without noise and mismatch.

## Cause

The input keeps moving while a sample is converted, up to 1.6 V of differential change over the 80 ns to D0 for a 4.8 MHz tone. The open sampling switches pass about 9e-4 of it to the plates (the AC response of the plates to the input at 5 MHz, 9.0e-4 at tt and 9.9e-4 at ff_hot), up to 0.8 LSB at the last decisions. The first model held the plates at their sampled values. The DC levels cannot show the effect, because their input does not move.

## Fix

The weight run in `benches/msb_dnl.sp` prints `input_feedthrough`, and the model adds that fraction of each decision's input change to the plates for that decision. `model_sndr` takes the change from its tone, and `converter_sine` from the source level in its transient. With the feedthrough, the model's lead fell to 0.80 dB at tt and 1.02 dB at ff_hot. The ff_hot lead is still above 1 dB and is listed in `signoff/pending`. Offline refits of the same words gave best agreement at the measured feedthrough. They also showed that a 64-word record of an ideal quantiser spreads by 0.29 dB rms with sub-LSB shifts of its input, and that the model's gain from the AC weights lies 0.6 % below the transistors'. Neither was changed.

## With the current-source tail

After the comparator got its current-source tail and its floating nodes were pinned, the transistor converter gave 61.33 dB at tt and 61.57 dB at ff_hot on the same 64-word run, and the model with the feedthrough 61.05 and 60.63 dB. The model now lies below the transistors by 0.28 and 0.94 dB, within the 1 dB that it may keep, and the row was taken off `signoff/pending`. The first comparator's first decision of each frame, which followed two idle tracking cycles, moved by up to 0.6 mV against its later decisions, and that is the likely cause of most of the old lead, though it was not isolated by a run of its own.

Source: `make converter-sine`, design runs outside CI on the circuits of the commit that drew the current-source tail (extracted comparator and switches, schematic array and drivers).
