# Loop decks: a start-up file rewritten while ngspice reads it

In a clean-clone `.ci/run` of commit d0c478b (schematic) the loop bench at ss_hot stopped: its acquisition and step runs ended at once with "Unable to find definition of model xtop.xbias.xrc1:res_rppd", while its mid-curve run went through. The same tree, bar documents, had passed at every corner in the run of commit 3096145.

The three loop decks start one after another in one folder, and each start rewrote the folder's `.spiceinit`, which loads the kit's OSDI models. Writing the file truncates it first, so an ngspice that read it in that moment loaded no OSDI models and found no definition for the kit's resistors. The last deck to start always reads a whole file, which is why the mid-curve run survived.

The start-up file is now written to a temporary file in the same folder and moved over `.spiceinit` in one step, so a reader sees either the old or the new whole file. A unit test writes it twice into one folder and checks that one whole file is left. The loop bench was not run again after the fix before this note was written; the model bench, which starts its decks through the same code, ran at tt and 2.4 GHz.
