# Results table kept the last value of a corner

Symptom: the results table of the sign-off run of 78adbea gave cold start at ff_cold as 3.14 us
and relock at ss_hot as 398 ns, while the wire study, reading the same values.csv, gave 3.34 us
and 402 ns.

Cause: the model bench prints cold start and relock once for each ratio, so values.csv holds
several lines for one row at one corner. scripts/results_table.py filed them by corner in a
dictionary, and each line overwrote the one before, so the table showed the last ratio's value
instead of the worst. Earlier pages made by the same script had the same fault.

Fix: every value is kept. A row with a limit shows the worst of a corner's values (with their
count), and a printed row their range. Tests hold two values at one corner in both orders.
