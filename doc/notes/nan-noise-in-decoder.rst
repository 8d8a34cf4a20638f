NaN noise from the decoder
==========================

The first noise runs on the whole top gave NaN for the output noise at tt and 27 C, although S_REF was already handled.

Cause. Ten NMOS in mf_decoder are fully on with no drain current in mode 00. The kit's thermal term for such a g5v0d10v5 device is NaN, and one NaN makes the whole onoise NaN. This is the same kit fault as the one that DR7 describes for S_REF.

Fix. The noise bench lists every conducting decoder NMOS beside S_REF and takes its noise as 4kT gds moved to the output by its own transfer. Together they give 4.6e-5 nV/rtHz at tt and 0.95 V (decoder_4ktg_nv, noise bench in the CI run, schematic). The post script stops with the device's name when a device not on the list gives NaN, so a change to the decoder cannot pass silently.
