# Time-table cases

Every folder here holds a small synthetic `build/signoff` tree of one configuration (`ringadc`)
in the form that `signoff run` leaves. Git keeps no file times, so `times.txt` gives each log and
command file its time in seconds, and `tests/test_cpu_table.py` sets them on a copy before it runs
`tools/cpu_table.py`.

| Folder | Record | Known answer |
|---|---|---|
| `settle_high` | settle: 3 runs of 100, 120 and 140 s; dc16: 1 run that ends with its post script at 240 s | settle 6.0 minutes above dc16 4.0 |
| `dc16_high` | settle: 3 runs of 60, 50 and 70 s; dc16: 1 run of 300 s; the fault overlap_sign from 300 to 390 s | dc16 5.0, settle 3.0, fault 1.5 minutes |
| `missing_log` | A run whose `run.log` is missing | refused |
| `garbled_time` | A run whose log ends 60 s before its command file was written | refused |
| `garbled_report` | A `report.json` cut short | refused |
