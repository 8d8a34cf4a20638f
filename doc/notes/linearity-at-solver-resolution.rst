Linearity at the DC solver's resolution
=======================================

The output error over 0.6 to 1.3 V, plotted from the linearity bench at tt, is not a smooth curve. It jumps by up to 9 uV between neighbouring 10 mV steps, and the row's figure (error_span_uv) is 11.8 uV at tt.

Cause. The bench runs with ngspice's default tolerances (reltol 1e-3, vntol 1 uV), and each DC point stops its Newton iterations as soon as the update is inside them. At about 1 V on OUT that leaves several microvolts of scatter between points. With reltol 1e-6 and vntol 1 nV the same sweep is smooth and the span is 2.3 uV at tt (``signoff sim`` of the linearity bench at tt, through a scratch configuration that includes signoff/matin_follower.toml and sets ``[spice] options``, extracted core).

Fix. None in the bench yet. The row's limit is 1000 uV, so the scatter does not change the verdict, but the figure and the plot show the solver rather than the buffer below about 10 uV. Setting the tolerances in the linearity deck would change what the row measures, and is left to a change of the bench. The datasheet's caption of the plot says so.
