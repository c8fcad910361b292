"""trope-skim's error model: the integrating node, the trim search and the
error after trim, from one sample's block figures (benches/mc_blocks.sp)."""
