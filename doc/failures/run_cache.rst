Run cache failures
==================

The run cache (``bohquadsampler/runcache.py``) serves a deck the files of an earlier ngspice run with the
same key. Three of its keys failed on the way, each in development runs of the settle bench at tt and of
the planted pfd fault through a configuration that held only that bench and fault.

A deck served under another run's name
--------------------------------------

The first key held the deck and its inputs but not the run's name. The settle bench runs one capacitance
deck twice, as ``tank_cvtune`` and as ``model_measure_cvtune``, and the second was served the first's files.
ngspice names its log and notes after the run, so ``model_measure_cvtune.log`` was never written and the
bench failed on the missing file. The run's name is now part of the key, and a test runs one deck under two
names.

A relative include looked for in the run folder
-----------------------------------------------

``spice/pll_settle.spice`` includes ``pll_frame.spice`` by a relative path. The key looked for it in the run
folder, where it is not, and wrote that folder's path into the key, so two folders never shared a timing,
placed or closed run. ngspice looks beside the including file first; the key now does too, and a test
changes a file included that way.

Cells counted as reached through every included file
----------------------------------------------------

The key kept every cell whose name appeared in the deck or in any file it includes. Every deck includes
``spice/pll_frame.spice``, whose subcircuits name every block, so every cell counted as reached, and a planted
fault in one cell changed the key of every deck: the pfd fault's copy of the settle bench ran its tank points
again, although they hold no pfd. The key now follows instances from the lines outside subcircuits only, through
the subcircuits that they reach, and a test keeps a cell that only an unreached subcircuit names out of it.

Appended files taken as the deck's own
--------------------------------------

Reading the cache after the CI run of 04b9fee showed a hazard that no run had met. A deck that sets appendwrite
adds its plots to a raw file that may already be in its folder, so what it writes depends on that file, which the
key does not hold. The tank decks remove their raw file before they run, and the noise bench clears its raw files
at its start, so every kept run of that CI run began without them. Such a deck is now neither served nor kept
where one of its files was already in its folder, and a test runs one into a folder that holds its raw file.
