[grid
refinement_passes = 2
