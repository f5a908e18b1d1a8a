# Metal 3 notches on narrow comparator tracks

We narrowed the comparator's metal 3 tracks from 0.34 to 0.3 um to cut their coupling. `signoff run -j 2 signoff/vbb_core.toml --only drc,lvs,pex` then failed m3.2 in KLayout (8 errors) and met3.2 in Magic (16 errors) in the logic channels. The via2 pads stay 0.34 um square, so each pad stands 0.02 um proud of a 0.3 um track, and where two pads on one track are less than 0.3 um apart the step between them is checked as a spacing.

The tracks are back at 0.34 um and pass. Only the tail straps over the pair rows are 0.3 um wide, because their pads are 1.24 um apart or more. A narrower track needs via2 pads of its own width, which the kit's via2 enclosure rules were not checked for.
