Stretch gain, trim attempt 2: the criterion read at codes 4 and 252
===================================================================

Idea
   Read the criterion over a wider span of the output, at codes 4 and 252
   instead of 16 and 240, so that the search weighs the ends of the range,
   where the input difference bends most.

Sizes
   As in trim attempt 1.

Run
   The search of the dc bench with the two codes changed, on the dies of
   trim attempt 1 at ff_hot and ss_cold, on a scratch copy of the bench,
   schematic, 2026-12-25.

Figures
   The search found the same code on every die that was run, so the
   trimmed gains were those of trim attempt 1.

Why it fell short
   The criterion reads n1, which moves with the error current that the
   main loop supplies; a wider span scales it but does not move its null.
   The null's distance from the corner's best code is set by temperature,
   which the span does not touch.
