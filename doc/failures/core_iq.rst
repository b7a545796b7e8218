Core I/Q bench design failures
==============================

Figures that sign-off did not read
----------------------------------

The first version of the bench printed its figures with the row's full
names (``core.phase_error_deg = 0.2898``). Sign-off read no figure from the
run and reported that no ``name = number`` line was printed, because it takes
a plain name from each line and puts the bench's name in front of it. The
bench now prints plain names (``phase_error_deg``), and the row's figure
``core.phase_error_deg`` is found only when the bench entry in the core's
configuration is named ``core``. A copy of the configuration with that name
read the row as met at tt, slow and fast.
