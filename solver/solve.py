#!/usr/bin/env python3
"""Solve slategen models with OR-Tools CP-SAT or z3 and write each answer as JSON.

usage: solve.py MODEL.json ANSWER.json [--solver cpsat|z3]
       solve.py --serve        (one JSON request a line on stdin, "ok" or "error: ..." back)

Exit status 0 means the answer file holds a status; 2 means no solve was possible
(a missing package or an unreadable model), and the message on stderr says why.
"""

import json
import sys
import time


class SolveError(Exception):
    pass


def literal(model_vars, lit, negate):
    index, positive = lit
    var = model_vars[index]
    return var if positive else negate(var)


def load(path):
    try:
        with open(path) as handle:
            model = json.load(handle)
    except OSError as error:
        raise SolveError(f"{path}: cannot read the model ({error.strerror})")
    except json.JSONDecodeError as error:
        raise SolveError(f"{path}:{error.lineno}: garbled model ({error.msg})")
    for key in ("name", "vars", "constraints", "limit", "seed", "workers"):
        if key not in model:
            raise SolveError(f"{path}: the model has no '{key}'")
    return model


def solve_cpsat(model):
    try:
        from ortools.sat.python import cp_model
    except ImportError:
        raise SolveError("ortools is not installed in this Python (pip install the pinned ortools)")
    import ortools

    cp = cp_model.CpModel()
    variables = [cp.NewIntVar(lb, ub, f"v{i}") for i, (lb, ub) in enumerate(model["vars"])]
    negate = lambda var: var.Not()

    for con in model["constraints"]:
        kind = con["type"]
        if kind == "linear":
            expr = sum(coef * variables[index] for coef, index in con["terms"])
            ct = cp.AddLinearConstraint(expr, con["lb"], con["ub"])
            if con.get("if"):
                ct.OnlyEnforceIf([literal(variables, lit, negate) for lit in con["if"]])
        elif kind == "clause":
            cp.AddBoolOr([literal(variables, lit, negate) for lit in con["lits"]])
        elif kind == "at_most_one":
            cp.AddAtMostOne([literal(variables, lit, negate) for lit in con["lits"]])
        elif kind == "exactly_one":
            cp.AddExactlyOne([literal(variables, lit, negate) for lit in con["lits"]])
        else:
            raise SolveError(f"{model['name']}: unknown constraint type '{kind}'")

    if model.get("objective"):
        cp.Minimize(sum(coef * variables[index] for coef, index in model["objective"]))

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = int(model["workers"])
    solver.parameters.random_seed = int(model["seed"])
    solver.parameters.max_deterministic_time = float(model["limit"])
    status = solver.StatusName(solver.Solve(cp))
    answer = {
        "status": status,
        "solver": f"cp-sat {ortools.__version__}",
        "work": solver.deterministic_time,
        "limit": float(model["limit"]),
    }
    if status in ("OPTIMAL", "FEASIBLE"):
        answer["values"] = [solver.Value(var) for var in variables]
        if model.get("objective"):
            answer["objective"] = solver.ObjectiveValue()
    return answer


def solve_cpsat_text(path, limit, seed, workers, probing=None):
    """A model that slategen wrote as CP-SAT's own text format."""
    try:
        from ortools.sat.python import cp_model
    except ImportError:
        raise SolveError("ortools is not installed in this Python (pip install the pinned ortools)")
    import ortools

    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SolveError(f"{path}: cannot read the model ({error.strerror})")
    began = time.monotonic()
    cp = cp_model.CpModel()
    if not cp.proto.parse_text_format(text):
        raise SolveError(f"{path}: garbled model")
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = int(workers)
    solver.parameters.random_seed = int(seed)
    solver.parameters.max_deterministic_time = float(limit)
    if probing is not None:
        solver.parameters.cp_model_probing_level = int(probing)
    status = solver.StatusName(solver.Solve(cp))
    response = solver.response_proto
    answer = {
        "status": status,
        "solver": f"cp-sat {ortools.__version__}",
        "work": response.deterministic_time,
        "limit": float(limit),
    }
    if status in ("OPTIMAL", "FEASIBLE"):
        answer["values"] = list(response.solution)
        if cp.proto.has_objective():
            answer["objective"] = response.objective_value
    answer["seconds"] = round(time.monotonic() - began, 3)
    return answer


def serve(stdin, stdout):
    """Answer requests until stdin closes, so that one process serves a whole slategen run."""
    for line in stdin:
        try:
            request = json.loads(line)
            if request["model"].endswith(".pbtxt"):
                if request["solver"] != "cpsat":
                    raise SolveError(f"{request['model']}: only CP-SAT reads the text format")
                answer = solve_cpsat_text(request["model"], request["limit"], request["seed"],
                                          request["workers"], request.get("probing"))
            else:
                model = load(request["model"])
                answer = solve_cpsat(model) if request["solver"] == "cpsat" else solve_z3(model)
            with open(request["answer"], "w") as handle:
                json.dump(answer, handle)
            stdout.write("ok\n")
        except SolveError as error:
            stdout.write(f"error: {error}\n")
        except (ValueError, KeyError, TypeError) as error:
            stdout.write(f"error: unreadable request ({error})\n")
        stdout.flush()
    return 0


def z3_resources(solver):
    statistics = solver.statistics()
    return statistics.get_key_value("rlimit count") if "rlimit count" in statistics.keys() else 0


def solve_z3(model):
    try:
        import z3
    except ImportError:
        raise SolveError("z3-solver is not installed in this Python (pip install the pinned z3-solver)")

    # rlimit is z3's deterministic resource count; one unit of the model's limit buys a million of it
    rlimit = int(float(model["limit"]) * 1_000_000)
    z3.set_param("smt.random_seed", int(model["seed"]))
    variables = [z3.Int(f"v{i}") for i in range(len(model["vars"]))]
    optimize = z3.Optimize() if model.get("objective") else z3.Solver()
    optimize.set("rlimit", rlimit)
    as_bool = lambda lit: (variables[lit[0]] == 1) if lit[1] else (variables[lit[0]] == 0)

    for i, (lb, ub) in enumerate(model["vars"]):
        optimize.add(variables[i] >= lb, variables[i] <= ub)
    for con in model["constraints"]:
        kind = con["type"]
        if kind == "linear":
            expr = z3.Sum([coef * variables[index] for coef, index in con["terms"]]) if con["terms"] else z3.IntVal(0)
            body = z3.And(expr >= con["lb"], expr <= con["ub"])
            if con.get("if"):
                body = z3.Implies(z3.And([as_bool(lit) for lit in con["if"]]), body)
            optimize.add(body)
        elif kind == "clause":
            optimize.add(z3.Or([as_bool(lit) for lit in con["lits"]]))
        elif kind == "at_most_one":
            optimize.add(z3.Sum([z3.If(as_bool(lit), 1, 0) for lit in con["lits"]]) <= 1)
        elif kind == "exactly_one":
            optimize.add(z3.Sum([z3.If(as_bool(lit), 1, 0) for lit in con["lits"]]) == 1)
        else:
            raise SolveError(f"{model['name']}: unknown constraint type '{kind}'")
    if model.get("objective"):
        optimize.minimize(z3.Sum([coef * variables[index] for coef, index in model["objective"]]))

    # z3 counts its resource use over the whole process, so a solve's work is the difference
    before = z3_resources(optimize)
    result = optimize.check()
    work = (z3_resources(optimize) - before) / 1_000_000
    answer = {"solver": f"z3 {z3.get_version_string()}", "work": work, "limit": float(model["limit"])}
    if result == z3.sat:
        found = optimize.model()
        answer["status"] = "OPTIMAL"
        answer["values"] = [found.eval(var, model_completion=True).as_long() for var in variables]
        if model.get("objective"):
            answer["objective"] = sum(coef * answer["values"][index] for coef, index in model["objective"])
    elif result == z3.unsat:
        answer["status"] = "INFEASIBLE"
    else:
        answer["status"] = "UNKNOWN"
    return answer


def main(argv):
    if argv == ["--serve"]:
        return serve(sys.stdin, sys.stdout)
    args = [arg for arg in argv if not arg.startswith("--")]
    solver = "cpsat"
    if "--solver" in argv:
        solver = argv[argv.index("--solver") + 1]
        args.remove(solver)
    if len(args) != 2 or solver not in ("cpsat", "z3"):
        print("usage: solve.py MODEL.json ANSWER.json [--solver cpsat|z3]", file=sys.stderr)
        return 2
    try:
        model = load(args[0])
        answer = solve_cpsat(model) if solver == "cpsat" else solve_z3(model)
    except SolveError as error:
        print(f"solve.py: {error}", file=sys.stderr)
        return 2
    with open(args[1], "w") as handle:
        json.dump(answer, handle)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
