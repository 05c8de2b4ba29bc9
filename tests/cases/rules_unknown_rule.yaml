# ==============================================================================
# rules_unknown_rule.yaml : a rule name the deck does not report
# ==============================================================================

kit:  ihp-sg13g2
grid: 0.005

layers:
  Activ: [1, 0]

rules:
  Act.a: {value: 0.15, key: Act_a, deck: feol/5_5_activ.drc}
  Act.z: {value: 0.15, key: Act_a, deck: feol/5_5_activ.drc}
