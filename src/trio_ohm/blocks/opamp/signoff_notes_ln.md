## Notes (hand-written; appended by the op-amp's sign-off hooks for variant opamp-ln)

* Limits: `src/trio_ohm/blocks/opamp/spec-ln.yaml`, each derived from the INA's budget before the design was
  measured (docs/spec-opamp-ln.md section 1). The verdict above and docs/spec-opamp-ln.md section 4 say which rows
  are not met and why.
