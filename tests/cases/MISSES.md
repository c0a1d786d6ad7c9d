# Listed misses

A test case that fails stays in the project and is listed here, with the reason, instead of failing CI. A case
leaves the list only when the design or the check it guards is mended and the case passes.

| case | what it shows | state |
|---|---|---|
