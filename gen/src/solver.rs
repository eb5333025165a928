// Constraint models, written as JSON and solved by solver/solve.py.

use serde_json::{json, Value};
use std::fmt::Write as _;
use std::io::{BufRead, BufReader, Write};
use std::path::PathBuf;
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::sync::{Arc, Mutex};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Var(pub usize);

/// A literal: the variable, and true for its positive sense.
#[derive(Clone, Copy, Debug)]
pub struct Lit(pub Var, pub bool);

impl Var {
    pub fn yes(self) -> Lit {
        Lit(self, true)
    }
    pub fn no(self) -> Lit {
        Lit(self, false)
    }
}

#[derive(Default)]
pub struct Model {
    pub name: String,
    bounds: Vec<(i64, i64)>,
    constraints: Vec<Value>,
    /// the same constraints in CP-SAT text format
    text: Vec<String>,
    objective: Vec<(i64, Var)>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Status {
    Optimal,
    Feasible,
    Infeasible,
    Unknown,
    Invalid(String),
}

pub struct Answer {
    pub status: Status,
    pub values: Vec<i64>,
    pub objective: Option<f64>,
    pub work: f64,
    pub limit: f64,
    pub solver: String,
    /// wall time of the solve as the solver process saw it; for the record only
    pub seconds: f64,
}

impl Answer {
    pub fn value(&self, var: Var) -> i64 {
        self.values[var.0]
    }
    pub fn is(&self, var: Var) -> bool {
        self.values[var.0] != 0
    }
}

fn lits(list: &[Lit]) -> Value {
    Value::Array(list.iter().map(|l| json!([l.0 .0, l.1])).collect())
}

fn proto_lits(list: &[Lit]) -> String {
    list.iter()
        .map(|l| if l.1 { l.0 .0 as i64 } else { -(l.0 .0 as i64) - 1 }.to_string())
        .collect::<Vec<_>>()
        .join(", ")
}

impl Model {
    pub fn new(name: &str) -> Model {
        Model {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn var_count(&self) -> usize {
        self.bounds.len()
    }

    pub fn constraint_count(&self) -> usize {
        self.constraints.len()
    }

    pub fn boolean(&mut self) -> Var {
        self.int(0, 1)
    }

    pub fn int(&mut self, lb: i64, ub: i64) -> Var {
        self.bounds.push((lb, ub));
        Var(self.bounds.len() - 1)
    }

    pub fn linear(&mut self, terms: &[(i64, Var)], lb: i64, ub: i64) {
        self.linear_if(terms, lb, ub, &[]);
    }

    pub fn linear_if(&mut self, terms: &[(i64, Var)], lb: i64, ub: i64, when: &[Lit]) {
        let t: Vec<Value> = terms.iter().map(|(c, v)| json!([c, v.0])).collect();
        let mut con = json!({"type": "linear", "terms": t, "lb": lb, "ub": ub});
        let vars = terms.iter().map(|(_, v)| v.0.to_string()).collect::<Vec<_>>().join(", ");
        let coeffs = terms.iter().map(|(c, _)| c.to_string()).collect::<Vec<_>>().join(", ");
        let mut text = format!("constraints {{ linear {{ vars: [{}] coeffs: [{}] domain: [{}, {}] }}", vars, coeffs, lb, ub);
        if !when.is_empty() {
            con["if"] = lits(when);
            let _ = write!(text, " enforcement_literal: [{}]", proto_lits(when));
        }
        text.push_str(" }");
        self.constraints.push(con);
        self.text.push(text);
    }

    pub fn clause(&mut self, list: &[Lit]) {
        self.constraints.push(json!({"type": "clause", "lits": lits(list)}));
        self.text.push(format!("constraints {{ bool_or {{ literals: [{}] }} }}", proto_lits(list)));
    }

    pub fn at_most_one(&mut self, list: &[Lit]) {
        if list.len() > 1 {
            self.constraints.push(json!({"type": "at_most_one", "lits": lits(list)}));
            self.text.push(format!("constraints {{ at_most_one {{ literals: [{}] }} }}", proto_lits(list)));
        }
    }

    pub fn exactly_one(&mut self, list: &[Lit]) {
        self.constraints.push(json!({"type": "exactly_one", "lits": lits(list)}));
        self.text.push(format!("constraints {{ exactly_one {{ literals: [{}] }} }}", proto_lits(list)));
    }

    /// a implies b
    pub fn implies(&mut self, a: Lit, b: Lit) {
        self.clause(&[Lit(a.0, !a.1), b]);
    }

    /// target = OR(list), for booleans
    pub fn or_eq(&mut self, target: Var, list: &[Var]) {
        for v in list {
            self.implies(v.yes(), target.yes());
        }
        let mut c: Vec<Lit> = list.iter().map(|v| v.yes()).collect();
        c.push(target.no());
        self.clause(&c);
    }

    /// target = AND(list), for booleans
    pub fn and_eq(&mut self, target: Var, list: &[Lit]) {
        for l in list {
            self.implies(target.yes(), *l);
        }
        let mut c: Vec<Lit> = list.iter().map(|l| Lit(l.0, !l.1)).collect();
        c.push(target.yes());
        self.clause(&c);
    }

    pub fn minimize(&mut self, terms: &[(i64, Var)]) {
        self.objective = terms.to_vec();
    }

    /// The model as CP-SAT's CpModelProto in protobuf text format.
    pub fn to_cpsat_text(&self) -> String {
        let list = |v: Vec<i64>| v.iter().map(|x| x.to_string()).collect::<Vec<_>>().join(", ");
        let mut out = String::new();
        let _ = writeln!(out, "name: \"{}\"", self.name);
        for (lb, ub) in &self.bounds {
            let _ = writeln!(out, "variables {{ domain: [{}, {}] }}", lb, ub);
        }
        for c in &self.text {
            out.push_str(c);
            out.push('\n');
        }
        if !self.objective.is_empty() {
            let vars = list(self.objective.iter().map(|(_, v)| v.0 as i64).collect());
            let coeffs = list(self.objective.iter().map(|(c, _)| *c).collect());
            let _ = writeln!(out, "objective {{ vars: [{}] coeffs: [{}] }}", vars, coeffs);
        }
        out
    }

    pub fn to_json(&self, limit: f64, seed: i64, workers: i64) -> Value {
        json!({
            "name": self.name,
            "vars": self.bounds.iter().map(|(l, u)| json!([l, u])).collect::<Vec<_>>(),
            "constraints": self.constraints,
            "objective": self.objective.iter().map(|(c, v)| json!([c, v.0])).collect::<Vec<_>>(),
            "limit": limit,
            "seed": seed,
            "workers": workers,
        })
    }
}

/// How models reach the solver: one solve.py process per runner, which takes one request
/// a line, so the Python start and the import of the solver are paid once per run.
#[derive(Clone)]
pub struct Runner {
    pub python: PathBuf,
    pub script: PathBuf,
    pub solver: String,
    pub work_dir: PathBuf,
    pub seed: i64,
    pub workers: i64,
    /// CP-SAT's cp_model_probing_level, where the template sets one
    pub probing: Option<i64>,
    /// work spent on the cell in hand, and what it may spend over all its solves
    spent: Arc<Mutex<(f64, Option<f64>)>>,
    server: Arc<Mutex<Option<Server>>>,
}

struct Server {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
}

impl Drop for Server {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}

impl Runner {
    pub fn new(python: PathBuf, script: PathBuf, solver: &str, work_dir: PathBuf, seed: i64, workers: i64) -> Runner {
        Runner {
            python,
            script,
            solver: solver.to_string(),
            work_dir,
            seed,
            workers,
            probing: None,
            spent: Arc::new(Mutex::new((0.0, None))),
            server: Arc::new(Mutex::new(None)),
        }
    }

    /// A new cell starts with none of its work spent, and may spend `limit` over its solves.
    pub fn start_cell(&self, limit: f64) {
        if let Ok(mut spent) = self.spent.lock() {
            *spent = (0.0, Some(limit));
        }
    }

    fn start(&self) -> Result<Server, String> {
        let mut child = Command::new(&self.python)
            .arg(&self.script)
            .arg("--serve")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::inherit())
            .spawn()
            .map_err(|e| format!("cannot run {} {}: {}", self.python.display(), self.script.display(), e))?;
        let input = child.stdin.take().unwrap();
        let output = BufReader::new(child.stdout.take().unwrap());
        Ok(Server { child, input, output })
    }

    /// One request to the solver process; its reply line is "ok" or "error: why".
    fn ask(&self, request: &Value, model: &str) -> Result<(), String> {
        let mut guard = self.server.lock().map_err(|_| "the solver process is poisoned".to_string())?;
        if guard.is_none() {
            *guard = Some(self.start()?);
        }
        let server = guard.as_mut().unwrap();
        let mut reply = String::new();
        let sent = writeln!(server.input, "{}", request).and_then(|_| server.input.flush());
        let read = sent.and_then(|_| server.output.read_line(&mut reply));
        match read {
            Ok(n) if n > 0 && reply.trim() == "ok" => Ok(()),
            Ok(n) if n > 0 => {
                *guard = None;
                Err(format!("{}: the solver did not run: {}", model, reply.trim().trim_start_matches("error: ")))
            }
            _ => {
                *guard = None;
                Err(format!("{}: the solver process ended without an answer", model))
            }
        }
    }

    pub fn solve(&self, model: &Model, limit: f64) -> Result<Answer, String> {
        std::fs::create_dir_all(&self.work_dir)
            .map_err(|e| format!("{}: {}", self.work_dir.display(), e))?;
        let stem = model.name.replace('/', "_");
        let answer_path = self.work_dir.join(format!("{}.answer.json", stem));
        let _ = std::fs::remove_file(&answer_path);
        // CP-SAT reads its own text format, which it parses far faster than Python builds a model
        let (model_path, text) = if self.solver == "cpsat" {
            (self.work_dir.join(format!("{}.pbtxt", stem)), model.to_cpsat_text())
        } else {
            (self.work_dir.join(format!("{}.model.json", stem)), model.to_json(limit, self.seed, self.workers).to_string())
        };
        std::fs::write(&model_path, text).map_err(|e| format!("{}: {}", model_path.display(), e))?;
        let request = json!({
            "model": model_path, "answer": answer_path, "solver": self.solver, "name": model.name,
            "limit": limit, "seed": self.seed, "workers": self.workers, "probing": self.probing,
        });
        self.ask(&request, &model.name)?;
        let text = std::fs::read_to_string(&answer_path)
            .map_err(|e| format!("{}: no answer from the solver ({})", answer_path.display(), e))?;
        let value: Value = serde_json::from_str(&text)
            .map_err(|e| format!("{}: garbled answer ({})", answer_path.display(), e))?;
        let status = match value["status"].as_str() {
            Some("OPTIMAL") => Status::Optimal,
            Some("FEASIBLE") => Status::Feasible,
            Some("INFEASIBLE") => Status::Infeasible,
            Some("UNKNOWN") => Status::Unknown,
            Some(other) => Status::Invalid(other.to_string()),
            None => return Err(format!("{}: the answer has no status", answer_path.display())),
        };
        let values = match value["values"].as_array() {
            Some(list) => list.iter().map(|v| v.as_i64().unwrap_or(0)).collect(),
            None => Vec::new(),
        };
        if matches!(status, Status::Optimal | Status::Feasible) && values.len() != model.var_count() {
            return Err(format!("{}: the answer holds {} values for {} variables", answer_path.display(), values.len(), model.var_count()));
        }
        let work = value["work"].as_f64().ok_or_else(|| format!("{}: the answer has no work", answer_path.display()))?;
        let mut spent = self.spent.lock().map_err(|_| "the work count is poisoned".to_string())?;
        spent.0 += work;
        if let Some(cap) = spent.1 {
            if spent.0 > cap {
                return Err(format!(
                    "{}: the cell has spent {:.3} deterministic units over its solves, past its limit of {:.3}",
                    model.name, spent.0, cap
                ));
            }
        }
        Ok(Answer {
            status,
            values,
            objective: value["objective"].as_f64(),
            work,
            limit,
            solver: value["solver"].as_str().unwrap_or("").to_string(),
            seconds: value["seconds"].as_f64().unwrap_or(0.0),
        })
    }
}

impl std::fmt::Display for Status {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        match self {
            Status::Optimal => write!(f, "OPTIMAL"),
            Status::Feasible => write!(f, "FEASIBLE"),
            Status::Infeasible => write!(f, "INFEASIBLE"),
            Status::Unknown => write!(f, "UNKNOWN"),
            Status::Invalid(s) => write!(f, "{}", s),
        }
    }
}
