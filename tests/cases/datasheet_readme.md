# Block

A block with a results table.

<!-- results table: stale -->
| Row | Limit |
|---|---|
| `old` | at most 1 |
<!-- end of results table -->

## Getting started

Text after the table, which the generator keeps.
