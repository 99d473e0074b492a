# Reports

Short committed reports and their figures. `KIT.md` and `KIT_delay.png` are written by
`python -m fadeage.report` from the last build.
