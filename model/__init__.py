from .bench import fit_parameters, main, model_run, parameter_lines, report
