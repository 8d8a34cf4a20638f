Decoder noise terms after extraction
====================================

With the qualified decoder, and again with mf_decoder extracted, both noise rows printed "not measured" at every corner, because ngspice found no device by the names that the noise bench listed.

Cause. The noise bench read gds of every conducting decoder NMOS by its instance name, so that the post script could replace the kit's NaN thermal term of each with 4kT gds. The new gates renamed those devices, and Magic's extraction renumbers them (``m.xdut.xdecoder.x2...``), so no fixed list can hold.

Fix. The bench keeps the probe and gds only for S_REF. The post script takes ``--quiet m.xdut.xdecoder.`` and leaves out the decoder devices whose kit term is NaN or negative, and prints how many it left out (16 at ss_cold, extracted). Their counted share was 4.6e-5 nV/rtHz at tt. A NaN from any device outside the decoder still stops the script with its name. The noise rows are again measured on the extraction: 19.04 nV/rtHz at tt and 16.07 nV/rtHz at ss_cold, worst of the three reference levels.
