# Signoff jobs and the loop's time limit

A clean-clone `.ci/run` of commit 3972a17 ran `signoff run` with its default number of jobs. Each loop job runs two decks side by side and, for the first minutes, the model's block benches as a third process, so the three loop jobs and five other jobs put 11 to 13 ngspice processes on the 8 cores. Twenty minutes in, the ff_cold boundary run was getting 67% of a core and was on course to pass the bench's 120-minute limit at about 125 minutes, so that run was stopped.

The Makefile now runs signoff with five jobs (SIGNOFF_JOBS). The three loop jobs keep a core for each deck, and the other benches share the remaining two. The clean-clone run of commit ee4b0e3 then took 98 minutes, the ff_cold loop 98 minutes of wall time for 132 core-minutes, and the other benches ended before it. The run is still longer than the 75 minutes that CI allows, because the loop at ff_cold alone takes longer.
