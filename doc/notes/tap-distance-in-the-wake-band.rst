Tap distance in the wake band
=============================

The first drawing of the wake band was clean in LVS but failed Magic's latch-up rules LU.2 (N-diffusion within 15 um of a P-tap) at the middle of XR6 and LU.3 (P-diffusion within 15 um of an N-tap) at the middle of XFB and XFA.

Cause. The lower wake row is as tall as its tallest device (XR6 at 22.2 um a finger), and its track channels lie between the devices and the tap ring. The ring bars of the two groups were then more than 15 um from the middle of the 20 um fingers, and the side bars were far away across the row.

Fix. The placement takes TAP as an entry of a group, which draws a tap bar as tall as the row beside the next device. One stands after XR6 and one before XFB. DRC is clean in both decks, and the pair XFA and XFB still stand side by side.
