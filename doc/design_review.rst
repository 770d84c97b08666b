.. ----------------------------------------------------------------------------
.. design_review.rst              faults found in the plan and their coverage
.. ----------------------------------------------------------------------------

=======================
Todrik design review
=======================

1. Findings on the plan
=======================

The plan was reviewed before design by reviewers who had no part in it.
They worked concrete cases through it by hand, and seven faults, all
serious, were fixed in the plan.  The table gives each failing case, its
fix and the test or run that covers it now, with the result it gave.
Figures are from the schematic at the corner named, in the runs listed in
section 3.

REVIEW_TABLE_1

2. Cases from a second reading of the plan
==========================================

A second reading of the plan and the specification raised five more cases,
found by reading alone.  Each was checked with the shortest run that shows
it.

REVIEW_TABLE_2

3. Runs
=======

RUNS
