=====================================
Restoration, attempt 2: sizing search
=====================================

The sizing search (``python -m lacsa.search``) was run on the last extraction of the hand sizing with the tables of build/lut-full (``python -m lacsa.lut --full --folder build/lut-full``, the set that ``make lut`` writes). It varies the width and length of seven device groups, and holds every row that it judges, restoration among them, with 15 % margin. The runs below were made with sampler seed 1 and 150 trials each.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Trials that hold every row
     - Closest trial
   * - Least area, seeded
     - ``python -m lacsa.search --trials 150 --seed 1 --lut build/lut-full``
     - none
     - 143, 0.779 of margin short, restoration 0.915 VDD but offset and energy over
   * - Least area, no seeds
     - the same with ``--no-seeds``
     - none
     - 130, 1.675 of margin short
   * - Restoration maximized
     - the same with ``--maximize restoration``
     - none of the other rows held
     - 2 (an equation seed), 0.295 of margin short, restoration 0.816 VDD

With restoration released, no trial held rows 1 to 6 with 15 % margin either. The equation seeds lie on a front of delay against energy: 215 ps with 197 fJ, 223 ps with 184 fJ, 246 ps with 172 fJ and 281 ps with 164 fJ, where the hand sizing reads 271 ps with 146 fJ. The winning node of the seeds reads 0.80 to 0.83 VDD. The trials that reached 0.915 VDD (trials 76 and 143 of the first run, trial 34 of the third) all missed the offset or the energy row.
