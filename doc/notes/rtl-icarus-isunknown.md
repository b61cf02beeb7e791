# $isunknown on a function result in Icarus

Every bench reported unknown outputs although the printed vector had no X or Z. Icarus 13 returns a wrong value for $isunknown of a function call when the result is passed straight into a task argument. The harness copies the outputs into a variable first and tests the variable.
