# ==============================================================================
# pitch.yaml : slice contract that is not valid YAML
# ==============================================================================

site:
  name:  CoreSite
  width: [0.48

slice_height:
  value: 3.78
	from:  a tab where YAML allows only spaces
