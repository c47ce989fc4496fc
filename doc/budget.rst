Error budget and frequency sweep
================================

The error budget splits the model's error into its three sources, so that we can see which one sets the spurs at each corner. It starts from one parameter file of the real-number model, as a model bench writes it into its run folder (``model_static/model.params``), and builds five variants of it:

.. list-table::
   :header-rows: 1
   :widths: 16 28 16 40

   * - Variant
     - Cell currents
     - Conductance
     - Delay, ramp and slope
   * - ideal
     - units × total current / 255
     - 0
     - mean delay and ramp over all cells and both directions, no slope
   * - mismatch
     - the cells' own
     - 0
     - as ideal
   * - impedance
     - as ideal
     - the cells' own
     - as ideal
   * - timing
     - as ideal
     - 0
     - the cells' own, to outp and to outn, with their slopes
   * - all
     - the cells' own
     - the cells' own
     - the cells' own

R, C and v0 are the file's in every variant. For each variant ``nansteer/budget.py`` takes INL and DNL from the model's static levels (endpoint line) and runs the 4096-point record with the tone in bin 409 (19.97 MHz) after 8 lead-in codes. From that record it gives the SFDR, the own spur (``nansteer.spectrum.own_spur_dbc``) and the error spur. The error spur is the largest bin from 1 to N/2 of the variant's record less the ideal variant's record, in dB against the ideal record's tone. A record equal to the ideal one bit for bit gives minus infinity, which ``budget.json`` holds as null.

Note that a change of gain or of the mean delay lands in the tone's own bin. The load conductance lowers the gain by 1/(1 + R Σg), and the timing variant's current-weighted delay differs from the plain mean over the cells. Neither limits the SFDR, so the budget also gives the error spur with the tone's bin left out (``error_spur_off_tone_dbc``) and the bin of each.

The ceiling printed beside each SFDR is the SFDR of the code sequence itself, 67.40 dBc for every odd bin of the 4096-point record and 57.44 dBc for bin 7 of the 128-point record (57.41 dBc in bin 13). The model's record is the mean of each output window, which weights each code and its predecessor by the delay, and this filter can leave the ideal variant's SFDR above the codes' own.

Runs
----

``make budget`` runs the ``model_mc`` bench at tt, slow and fast with 8 mismatch samples each (``signoff sim ... --samples 8``, into ``build/budget/CORNER``) and then the budget over the 24 parameter files. It writes ``build/budget/budget.json`` and prints, for each corner, the minimum, median and maximum over the samples of each term's INL and error spur, and the SFDR and own spur of the whole parameter set.

``make sweep`` gives own spur and SFDR against the tone frequency on the model benches' fixed mismatch sample. ``model_cells`` is run at each corner into ``build/sweep/model_CORNER`` for its parameter file, and the model runs 4096-point records at 16 odd bins from 21 (1.03 MHz) to 613 (29.93 MHz). At tt the whole circuit's 128-point record is run at bins 7, 13 and 19 (10.9, 20.3 and 29.7 MHz) by the command benches of ``sweep/sweep.toml``, whose tt corner is the locked one. Each bench runs the cell and switching block runs, the model and the sfdr bench's deck with the stimulus of its bin (``build/stimuli/sfdr_binN.dsrc``). The results go to ``build/sweep/sweep.json``.

``make curves`` draws ``doc/figures/own_spur_sweep.png``, ``budget.png``, ``step_glitch.png`` and ``inl_dnl.png`` from those JSON files and from the run folders of the step, glitch and static benches (``STEP_RUN``, ``GLITCH_RUN``, ``STATIC_RUNS``). ``inl_dnl.png`` shows the static sample with the largest INL.

Tests
-----

``tests/test_budget.py`` checks the variants term by term, the INL of one unary cell 0.3 LSB high, its error spur against the closed form of a two-tap window mean with a vanishing C (within 1e-4 dB), 6.02 dB for twice the error, minus infinity for a record equal to the ideal, a conductance-only and a skew-only file that show nothing under the other terms, and the refusal of a missing or garbled parameter file.
