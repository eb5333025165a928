"""Statuses and exit codes of solver/solve.py under both solvers."""

import itertools
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "tests")
SCRIPT = os.path.join(ROOT, "solver", "solve.py")
SOLVERS = ("cpsat", "z3")


def model(variables, constraints, objective=None, limit=10.0):
    result = {"name": "test", "vars": variables, "constraints": constraints, "limit": limit, "seed": 1, "workers": 1}
    if objective:
        result["objective"] = objective
    return result


def pigeonhole(pigeons, holes, limit):
    # Pairwise clauses, because CP-SAT proves the at_most_one form
    # infeasible in presolve, whatever the limit.
    var = lambda pigeon, hole: pigeon * holes + hole
    constraints = [
        {"type": "clause", "lits": [[var(pigeon, hole), True] for hole in range(holes)]}
        for pigeon in range(pigeons)
    ]
    constraints += [
        {"type": "clause", "lits": [[var(first, hole), False], [var(second, hole), False]]}
        for hole in range(holes)
        for first, second in itertools.combinations(range(pigeons), 2)
    ]
    return model([[0, 1]] * (pigeons * holes), constraints, limit=limit)


class SolveTest(unittest.TestCase):
    def setUp(self):
        os.makedirs(OUTPUT, exist_ok=True)
        self.folder = tempfile.mkdtemp(prefix="solve_", dir=OUTPUT)
        self.addCleanup(shutil.rmtree, self.folder)
        self.answer_path = os.path.join(self.folder, "answer.json")

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_solve(self, path, solver="cpsat", python=(sys.executable,)):
        return subprocess.run(
            [*python, SCRIPT, path, self.answer_path, "--solver", solver],
            cwd=ROOT, capture_output=True, text=True,
        )

    def solve(self, problem, solver):
        done = self.run_solve(self.write("model.json", json.dumps(problem)), solver)
        self.assertEqual(done.returncode, 0, done.stderr)
        with open(self.answer_path) as handle:
            return json.load(handle)

    # Statuses

    def test_infeasible(self):
        problem = model(
            [[0, 1], [0, 1]],
            [
                {"type": "exactly_one", "lits": [[0, True], [1, True]]},
                {"type": "linear", "terms": [[1, 0], [1, 1]], "lb": 2, "ub": 2},
            ],
        )
        for solver in SOLVERS:
            with self.subTest(solver=solver):
                self.assertEqual(self.solve(problem, solver)["status"], "INFEASIBLE")

    def test_optimal(self):
        # minimum of 3x + 2y with x + y >= 7 and x >= 2 is 16 at (2, 5)
        problem = model(
            [[0, 10], [0, 10]],
            [
                {"type": "linear", "terms": [[1, 0], [1, 1]], "lb": 7, "ub": 20},
                {"type": "linear", "terms": [[1, 0]], "lb": 2, "ub": 10},
            ],
            objective=[[3, 0], [2, 1]],
        )
        for solver in SOLVERS:
            with self.subTest(solver=solver):
                answer = self.solve(problem, solver)
                self.assertEqual(answer["status"], "OPTIMAL")
                self.assertEqual(answer["objective"], 16)
                self.assertEqual(answer["values"], [2, 5])

    def test_limit_reached(self):
        problem = pigeonhole(12, 11, limit=0.001)
        for solver in SOLVERS:
            with self.subTest(solver=solver):
                self.assertEqual(self.solve(problem, solver)["status"], "UNKNOWN")

    # No solve possible

    def test_missing_model(self):
        path = os.path.join(self.folder, "absent.json")
        done = self.run_solve(path)
        self.assertEqual(done.returncode, 2)
        self.assertIn(path, done.stderr)
        self.assertFalse(os.path.exists(self.answer_path))

    def test_garbled_model(self):
        path = self.write("garbled.json", '{"name": "cut", "vars": [[0, 1]')
        done = self.run_solve(path)
        self.assertEqual(done.returncode, 2)
        self.assertIn(path, done.stderr)
        self.assertFalse(os.path.exists(self.answer_path))

    def test_no_ortools(self):
        path = self.write("model.json", json.dumps(model([[0, 1]], [])))
        # -S leaves out site-packages, so ortools cannot be imported
        done = self.run_solve(path, python=(sys.executable, "-S"))
        self.assertEqual(done.returncode, 2)
        self.assertIn("ortools is not installed", done.stderr)


    # One process serving requests

    def serve(self, requests, python=(sys.executable,)):
        lines = "".join(json.dumps(request) + "\n" for request in requests)
        done = subprocess.run([*python, SCRIPT, "--serve"], cwd=ROOT, input=lines, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        return done.stdout.splitlines()

    def request(self, path, answer, solver="cpsat"):
        return {"model": path, "answer": answer, "solver": solver, "name": "test", "limit": 10.0, "seed": 1, "workers": 1}

    def test_serve_text_and_json_models(self):
        # 3x + 2y with x + y >= 7 and x >= 2, as CP-SAT text and as JSON: 16 at (2, 5) in both
        text = self.write("model.pbtxt", "variables { domain: [0, 10] } variables { domain: [0, 10] } "
                          "constraints { linear { vars: [0, 1] coeffs: [1, 1] domain: [7, 20] } } "
                          "constraints { linear { vars: [0] coeffs: [1] domain: [2, 10] } } "
                          "objective { vars: [0, 1] coeffs: [3, 2] }")
        problem = model([[0, 10], [0, 10]], [
            {"type": "linear", "terms": [[1, 0], [1, 1]], "lb": 7, "ub": 20},
            {"type": "linear", "terms": [[1, 0]], "lb": 2, "ub": 10},
        ], objective=[[3, 0], [2, 1]])
        first, second = (os.path.join(self.folder, name) for name in ("first.json", "second.json"))
        replies = self.serve([self.request(text, first), self.request(self.write("model.json", json.dumps(problem)), second)])
        self.assertEqual(replies, ["ok", "ok"])
        for path in (first, second):
            with open(path) as handle:
                answer = json.load(handle)
            self.assertEqual((answer["status"], answer["objective"], answer["values"]), ("OPTIMAL", 16, [2, 5]))

    def test_serve_goes_on_after_a_garbled_model(self):
        garbled = self.write("garbled.pbtxt", "variables { domin: [0, 1] }")
        good = self.write("good.pbtxt", "variables { domain: [1, 1] }")
        replies = self.serve([self.request(garbled, self.answer_path), "not a request",
                              self.request(good, os.path.join(self.folder, "good.json"))])
        self.assertEqual(len(replies), 3)
        self.assertTrue(replies[0].startswith("error: ") and garbled in replies[0], replies[0])
        self.assertTrue(replies[1].startswith("error: unreadable request"), replies[1])
        self.assertEqual(replies[2], "ok")
        self.assertFalse(os.path.exists(self.answer_path))

    def test_serve_text_model_needs_cpsat(self):
        good = self.write("good.pbtxt", "variables { domain: [1, 1] }")
        replies = self.serve([self.request(good, self.answer_path, solver="z3")])
        self.assertTrue(replies[0].startswith("error: ") and "only CP-SAT" in replies[0], replies[0])

    def test_serve_z3_work_is_each_solve_alone(self):
        # z3 counts its resources over the whole process, and each answer must hold its own share
        problem = self.write("model.json", json.dumps(pigeonhole(5, 4, limit=10.0)))
        answers = [os.path.join(self.folder, f"z3_{index}.json") for index in range(3)]
        replies = self.serve([self.request(problem, path, solver="z3") for path in answers])
        self.assertEqual(replies, ["ok"] * 3)
        work = []
        for path in answers:
            with open(path) as handle:
                answer = json.load(handle)
            self.assertEqual(answer["status"], "INFEASIBLE")
            work.append(answer["work"])
        self.assertGreater(work[0], 0)
        self.assertLess(max(work), 1.5 * min(work), work)

    def test_serve_without_ortools(self):
        good = self.write("good.pbtxt", "variables { domain: [1, 1] }")
        replies = self.serve([self.request(good, self.answer_path)], python=(sys.executable, "-S"))
        self.assertEqual(replies, ["error: ortools is not installed in this Python (pip install the pinned ortools)"])


if __name__ == "__main__":
    unittest.main()
