# ==============================================================================
# rules_garbled.yaml : a table that is not valid YAML
# ==============================================================================

kit:  ihp-sg13g2
grid: 0.005

rules:
  Act.a: {value: 0.15, key: Act_a, deck: feol/5_5_activ.drc
  Act.b: [0.21
