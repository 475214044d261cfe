# Lock from other start phases and pre-tune errors

Draft, the runs are not in yet.

## Lock times

<!-- table written by offsets/table.py -->
| Corner | Case |
|---|---|
