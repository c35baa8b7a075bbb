# Loop model: the lock time is set by rare excursions

**Failure.** lock_time read 23.2 us at slow and 29.7 us at fast against 15 us (model bench,
runs build/lead/model_slow and build/lead/model_fast), while most of the seven cold starts
at each corner were within 1 ppm by 9.6 to 13.2 us after the start.

**Cause.** After the acquisition the triangular 1 us average of the MASH-removed error stays
between 0.2 and 0.8 ppm, with rare excursions of 1.0 to 1.2 ppm (at tt, the channel at ratio
25.01 has one 14 us after its release, and the channel locking at 0.36 V one about 22 us
after it). The figure is the time after which every window stays within 1 ppm, so the last
excursion sets it. With flat pump currents and a straight tuning curve the wobble was the
same, so it comes from the loop's own sampling of the MASH's pulses rather than from either
curve. It was not traced further.

**Attempt 1.** The Kvco counts were shortened from 275 to 160 reference cycles each, since
the line fit over every prescaler sample reads the slope well below one count: the release
moved from 10.9 to 11.7 us to 6.0 to 8.8 us after the start, with the same pump codes at tt.
The acquisition from the release to 1 ppm takes about 4 to 5 us. The excursions remain, so
the row stays open with its figure.
