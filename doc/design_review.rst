==========================
Niptide design review
==========================

The plan was reviewed before design by readers who saw only the
requirements and the plan, and a second reading of the plan added five
cases later. Each finding below has its failing case, its severity, the fix
and the bench that covers it. The figures in the last column are from the
sign-off run named in section 3, and say whether the row is met.

1 Findings on the plan
======================

The findings on the first plan are listed below.

REVIEW_TABLE_1

2 Cases from the second reading
===============================

The cases below were found by reading the plan later. Each held for the plan
as it stood, and each is now handled in the design or the benches.

REVIEW_TABLE_2

3 Run
=====

RUN_NOTE
