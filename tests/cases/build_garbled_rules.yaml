# ==============================================================================
# build_garbled_rules.yaml : rule table that is not valid YAML
# ==============================================================================

kit:  ihp-sg13g2
grid: 0.005

layers:
  Metal1: [8, 0

rules:
  M1.a:   {value: 0.16,  key: M1_a
  M1.b:   {value: 0.18,  key: M1_b,   deck: beol/5_16_metal1.drc}
