# Start-up past the boost

Written by studies/core/startup_plateau.py, which is edited in place of this file. The deck of
benches/startup.sp runs on the schematic of wilo_osc at ss and 0 C for 60 chunks, with its settle
test off, so that it goes on past the end of the boost. Each row gives the largest differential
swing of the chunk that ends there.

| Chunk ends (ns) | Largest swing (V) |
|---|---|
| 11 | 0.0000 |
| 21 | 0.4005 |
| 31 | 1.1279 |
| 41 | 1.1313 |
| 51 | 1.1335 |
| 61 | 1.1352 |
| 71 | 1.1348 |
| 81 | 1.0866 |
| 91 | 1.0868 |
| 101 | 1.0871 |
| 111 | 1.0873 |
