// ---------------------------------------------------------------------------
// library.rs: characterisation of the cells into Liberty
// ---------------------------------------------------------------------------

use super::bench::{self, Dut};
use super::flop::{self, Capture, CapturePoint, Flop, Reference};
use super::function::{self, Sensitising};
use super::liberty::{self, Arc, Constraint, ConstraintTable, Curve, Ff, InputPin, InputPower, OutputPin, PgType, PulseWidth, Table};
use super::ngspice::{Session, Setup};
use super::pool;
use crate::error::{Error, Result};
use crate::netlist::{self, CellClass, PortRole};
use serde::Deserialize;
use std::path::{Path, PathBuf};

pub const LIBRARY_NAME: &str = "yolt12t";

// Index grids: input slew (20 to 80 %) by load for a drive of one, geometric as in sky130_fd_sc_hd
pub const SLEWS_NS:    [f64; 7] = [0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5];
pub const LOADS_PF:    [f64; 7] = [0.0005, 0.0013, 0.0035, 0.0095, 0.0254, 0.0679, 0.1813];

// Transients a combinational and a sequential cell may spend at one corner
pub const COMBINATIONAL_BUDGET: usize = 250;
pub const SEQUENTIAL_BUDGET:    usize = 400;

// Constraint tables take these data slews of the grid, and the first, middle and last clock slew that works.
pub const CONSTRAINT_DATA_SLEWS: [usize; 3] = [0, 3, 6];

// Steps of a constraint search from its seed: wide with nothing known, narrow from a neighbouring point
const FIRST_STEP_S:     f64 = 20e-12;
const NEIGHBOUR_STEP_S: f64 = 4e-12;
const FIRST_PULSE_S:    f64 = 100e-12;

// ---------------------------------------------------------------------------
// Corners of the specification
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Corner {
    pub name:    String,
    pub process: String,
    pub vdd:     f64,
    pub temp:    f64,
}

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    corner: Vec<Corner>,
}

pub fn read_corners(path: &Path) -> Result<Vec<Corner>> {
    let text = crate::error::read_text(path)?;
    let file: LimitsFile = toml::from_str(&text).map_err(|error| Error::new(format!("{}: {}", path.display(), error.message())))?;
    if file.corner.is_empty() {
        return Err(Error::new(format!("{}: no [[corner]] entry", path.display())));
    }
    for corner in &file.corner {
        if !crate::char::calibrate::PROCESSES.contains(&corner.process.as_str()) {
            return Err(Error::new(format!("{}: corner {} has process '{}', not one of tt ss ff sf fs", path.display(), corner.name, corner.process)));
        }
        if !(corner.vdd > 0.0 && corner.vdd < 5.0) {
            return Err(Error::new(format!("{}: corner {} has a supply of {} V", path.display(), corner.name, corner.vdd)));
        }
    }
    Ok(file.corner)
}

pub fn pick_corners(all: &[Corner], names: &[String]) -> Result<Vec<Corner>> {
    if names.is_empty() {
        return Ok(all.to_vec());
    }
    names
        .iter()
        .map(|name| {
            all.iter().find(|corner| &corner.name == name).cloned().ok_or_else(|| {
                let known: Vec<&str> = all.iter().map(|corner| corner.name.as_str()).collect();
                Error::new(format!("no corner {}; the specification names {}", name, known.join(" ")))
            })
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

pub struct Job {
    pub cell:      netlist::Cell,
    pub area:      f64,
    pub dut:       Option<Dut>,
}

// Drive strength from the name's suffix (_1, _2, _4)
pub fn drive(name: &str) -> f64 {
    name.rsplit_once('_').and_then(|(_, suffix)| suffix.parse::<f64>().ok()).filter(|value| *value > 0.0).unwrap_or(1.0)
}

pub fn lef_size(path: &Path, name: &str) -> Result<(f64, f64)> {
    let text = crate::error::read_text(path)?;
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name, ..] => inside = *macro_name == name,
            ["SIZE", width, "BY", height, ..] if inside => {
                let read = |word: &str| word.parse::<f64>().map_err(|_| Error::new(format!("{}: cannot read SIZE '{}'", path.display(), line.trim())));
                return Ok((read(width)?, read(height)?));
            }
            _ => {}
        }
    }
    Err(Error::new(format!("{}: no SIZE for MACRO {}", path.display(), name)))
}

pub fn lef_area(path: &Path, name: &str) -> Result<f64> {
    lef_size(path, name).map(|(width, height)| width * height)
}

pub fn job(cell: netlist::Cell, extracted: &Path, lef: &Path) -> Result<Job> {
    let area = lef_area(&lef.join(format!("{}.lef", cell.name)), &cell.name)?;
    let dut = if cell.class == CellClass::Core {
        for output in cell.ports.iter().filter(|port| netlist::port_role(port) == Some(PortRole::Output)) {
            if !cell.functions.iter().any(|function| &function.output == output) {
                return Err(Error::new(format!("{}: output {} has no '* function:' line", cell.path.display(), output)));
            }
        }
        Some(bench::read_extracted(&extracted.join(format!("{}.spice", cell.name)), &cell.name, &cell.ports, "dut")?)
    } else {
        None
    };
    Ok(Job { cell, area, dut })
}

fn pg_pins(cell: &netlist::Cell) -> Vec<(String, PgType)> {
    let kinds = [("VPWR", PgType::PrimaryPower), ("VGND", PgType::PrimaryGround), ("VPB", PgType::Nwell), ("VNB", PgType::Pwell)];
    cell.ports.iter().filter_map(|port| kinds.iter().find(|(name, _)| name == port).map(|(name, kind)| (name.to_string(), *kind))).collect()
}

fn comment(cell: &netlist::Cell) -> String {
    match cell.class {
        CellClass::Tap => "tap: VPB to VPWR and VNB to VGND".to_string(),
        CellClass::Fill => "filler".to_string(),
        CellClass::Core => {
            let mut parts: Vec<String> = cell.storage.iter().map(|storage| {
                let [data, clock] = storage.kind.keys();
                format!("{} {} {} {} {} {} {}", storage.kind.liberty(), storage.state, storage.inverted, data, storage.data.liberty(), clock, storage.clock.liberty())
            }).collect();
            parts.extend(cell.functions.iter().map(|function| format!("{} = {}", function.output, function.expression.liberty())));
            parts.join(", ")
        }
    }
}

// ---------------------------------------------------------------------------
// Characterisation of one cell at one corner
// ---------------------------------------------------------------------------

pub struct Characterised {
    pub cell:        liberty::Cell,
    pub transients:  usize,
    pub cpu_seconds: f64,
    pub budget:      usize,
    pub notes:       Vec<String>,
}

pub fn grid(name: &str) -> (Vec<f64>, Vec<f64>) {
    let scale = drive(name);
    (SLEWS_NS.iter().map(|slew| slew * 1e-9).collect(), LOADS_PF.iter().map(|load| load * 1e-12 * scale).collect())
}

fn empty(slews: &[f64], loads: &[f64]) -> Table {
    Table { slews: slews.to_vec(), loads: loads.to_vec(), values: vec![vec![0.0; loads.len()]; slews.len()] }
}

pub fn characterise(setup: &Setup, folder: &Path, job: &Job, corner: &Corner) -> Result<Characterised> {
    let mut cell = liberty::Cell {
        name: job.cell.name.clone(),
        area: job.area,
        comment: comment(&job.cell),
        physical: job.cell.class != CellClass::Core,
        pg_pins: pg_pins(&job.cell),
        inputs: Vec::new(),
        outputs: Vec::new(),
        leakage: Vec::new(),
        ff: None,
    };
    let Some(dut) = &job.dut else {
        return Ok(Characterised { cell, transients: 0, cpu_seconds: 0.0, budget: COMBINATIONAL_BUDGET, notes: Vec::new() });
    };
    let flop = match &job.cell.storage {
        Some(_) => Some(Flop::of(&job.cell)?),
        None => None,
    };

    let circuit = bench::deck(std::slice::from_ref(dut), corner.vdd)?;
    let mut session = Session::start(setup, folder, &format!("{}_{}", job.cell.name, corner.name), &corner.process, &circuit)?;
    session.set_temperature(corner.temp)?;
    let vdd = corner.vdd;
    if let Some(flop) = flop {
        let (transients, notes) = characterise_ff(&mut session, job, dut, &flop, corner, &mut cell)?;
        let cpu_seconds = session.cpu_seconds()?;
        session.finish()?;
        return Ok(Characterised { cell, transients, cpu_seconds, budget: SEQUENTIAL_BUDGET, notes });
    }
    let inputs = dut.inputs();

    // Arcs, with the slowest side state at each point
    let (slews, loads) = grid(&job.cell.name);
    let mut transients = 0;
    let mut charges: Vec<(String, Vec<f64>, Vec<f64>)> = inputs.iter().map(|pin| (pin.clone(), Vec::new(), Vec::new())).collect();
    for function in &job.cell.functions {
        let mut arcs = Vec::new();
        for pin in &inputs {
            let states: Vec<Sensitising> = function::sensitising(&function.expression, &inputs, pin)?;
            let Some(sense) = function::sense(&states) else { continue };
            let mut tables: [Table; 6] = std::array::from_fn(|_| empty(&slews, &loads));
            for (i, slew) in slews.iter().enumerate() {
                for (j, load) in loads.iter().enumerate() {
                    let found = bench::arc_point(&mut session, std::slice::from_ref(dut), &states, pin, &function.output, *slew, *load, vdd)?;
                    transients += found.transients;
                    let point = found.per_dut[0];
                    let entry = charges.iter_mut().find(|(name, _, _)| name == pin).expect("every input has an entry");
                    entry.1.push(point.rise_charge);
                    entry.2.push(point.fall_charge);
                    let (rise, fall) = (point.rise, point.fall);
                    let half_load_energy = 0.5 * load * vdd * vdd;
                    tables[0].values[i][j] = rise.delay;
                    tables[1].values[i][j] = fall.delay;
                    tables[2].values[i][j] = rise.transition;
                    tables[3].values[i][j] = fall.transition;
                    tables[4].values[i][j] = rise.energy - half_load_energy;
                    tables[5].values[i][j] = fall.energy - half_load_energy;
                }
            }
            let [cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power] = tables;
            arcs.push(Arc { related: pin.clone(), sense: sense.liberty().to_string(), timing_type: "combinational".to_string(), cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power });
        }
        // An output may not drive a net slower than the slews that the tables of the next cell cover.
        let max_transition = *slews.last().expect("seven slews");
        cell.outputs.push(OutputPin {
            name: function.output.clone(),
            function: function.expression.liberty(),
            max_capacitance: *loads.last().expect("seven loads"),
            max_transition,
            arcs,
        });
    }

    // Leakage per state, after the arcs, whose transients name a wrong function by its edge
    for state in function::assignments(&inputs) {
        let outputs = bench::output_levels(&job.cell.functions, &state)?;
        let power = bench::leakage(&mut session, std::slice::from_ref(dut), &state, &outputs, vdd)?[0];
        cell.leakage.push((function::minterm(&state), power));
    }

    // Pin capacitance: charge over swing, mean over the points of each direction
    for (pin, rising, falling) in charges {
        if rising.is_empty() {
            return Err(Error::new(format!("{}: input {} reaches no output, so its capacitance is not measured", job.cell.name, pin)));
        }
        let mean = |values: &[f64]| values.iter().sum::<f64>() / values.len() as f64 / vdd;
        cell.inputs.push(InputPin::plain(&pin, mean(&rising), mean(&falling), *slews.last().expect("seven slews")));
    }

    let cpu_seconds = session.cpu_seconds()?;
    session.finish()?;
    Ok(Characterised { cell, transients, cpu_seconds, budget: COMBINATIONAL_BUDGET, notes: Vec::new() })
}

// ---------------------------------------------------------------------------
// Characterisation of a flip-flop
// ---------------------------------------------------------------------------

fn curve(slews: &[f64], values: Vec<f64>) -> Curve {
    Curve { slews: slews.to_vec(), values }
}

// Rows of the clock-to-Q tables, by clock slew in rising order, until a clock slew fails to capture at the least
// load; that one and the slower ones are left out, with a note. A failure at any other point, or at the fastest
// clock slew, fails the run.
fn capture_rows<T, F>(name: &str, slews: &[f64], loads: &[f64], mut capture: F) -> Result<(Vec<Vec<T>>, Option<String>)>
where
    F: FnMut(f64, f64, bool) -> Result<std::result::Result<T, String>>,
{
    let mut rows = Vec::new();
    for (i, slew) in slews.iter().enumerate() {
        let mut row = Vec::new();
        for (j, load) in loads.iter().enumerate() {
            match capture(*slew, *load, j == 0)? {
                Ok(point) => row.push(point),
                Err(reason) if j == 0 && i > 0 => {
                    let note = format!("clock slews stop at {:.4} ns: at {:.4} ns and {:.4} pF {}", slews[i - 1] / 1e-9, slew / 1e-9, load / 1e-12, reason);
                    return Ok((rows, Some(note)));
                }
                Err(reason) if j == 0 => {
                    return Err(Error::new(format!("{}: fails to capture at the fastest clock slew, {:.4} ns, and load {:.4} pF: {}", name, slew / 1e-9, load / 1e-12, reason)));
                }
                Err(reason) => {
                    return Err(Error::new(format!("{}: fails to capture at clock slew {:.4} ns and load {:.4} pF, inside the clock slews that work: {}", name, slew / 1e-9, load / 1e-12, reason)));
                }
            }
        }
        rows.push(row);
    }
    Ok((rows, None))
}

// The next seed of a constraint search from its neighbours in the table: the value at the last data slew, moved
// as the previous clock slew moved between the same data slews
fn seed(values: &[[f64; 3]; 3], clock: usize, data: usize) -> (f64, f64) {
    match (clock, data) {
        (0, 0) => (0.0, FIRST_STEP_S),
        (_, 0) => (values[clock - 1][0], NEIGHBOUR_STEP_S),
        (0, _) => (values[0][data - 1], NEIGHBOUR_STEP_S),
        _ => (values[clock][data - 1] + values[clock - 1][data] - values[clock - 1][data - 1], NEIGHBOUR_STEP_S),
    }
}

fn characterise_ff(session: &mut Session, job: &Job, dut: &Dut, flop: &Flop, corner: &Corner, cell: &mut liberty::Cell) -> Result<(usize, Vec<String>)> {
    let storage = job.cell.storage.as_ref().ok_or_else(|| Error::new(format!("{}: no storage line", job.cell.name)))?;
    let vdd = corner.vdd;
    let name = &job.cell.name;
    let mut transients = 0;
    let mut notes = Vec::new();

    // Leakage first, so that each window of the energies can take off its own state's
    let (slews, loads) = grid(name);
    let (leakage, count) = flop::leakages(session, dut, flop, loads[0], vdd)?;
    transients += count;
    for (data, clock, output) in flop::states() {
        cell.leakage.push((flop::when(flop, data, clock, output), leakage.of(data, clock, output)));
    }

    // Clock to Q, the clock slews in rising order until one fails to capture at the least load
    let (rows, stop) = capture_rows(name, &slews, &loads, |slew, load, first| {
        let found = flop::capture(session, dut, flop, slew, load, first, &leakage, vdd)?;
        transients += found.transients;
        Ok(match found.capture {
            Capture::Works(point) => Ok(point),
            Capture::Fails(reason) => Err(reason),
        })
    })?;
    notes.extend(stop);
    let clock_slews: Vec<f64> = slews[..rows.len()].to_vec();
    let table = |value: &dyn Fn(usize, &CapturePoint, f64) -> f64| Table {
        slews: clock_slews.clone(),
        loads: loads.clone(),
        values: rows.iter().enumerate().map(|(i, row)| row.iter().zip(&loads).map(|(point, load)| value(i, point, *load)).collect()).collect(),
    };
    let quiet: Vec<flop::QuietClock> = rows.iter().map(|row| row[0].quiet.ok_or_else(|| Error::new(format!("{}: a row has no quiet clock cycles", name)))).collect::<Result<_>>()?;

    // Each Q edge's energy runs over the clock's fall too, less that fall in a cycle with Q steady.
    let half_energy = |load: f64| 0.5 * load * vdd * vdd;
    let arc = Arc {
        related: flop.clock.clone(),
        sense: "non_unate".to_string(),
        timing_type: "rising_edge".to_string(),
        cell_rise: table(&|_, point, _| point.rise.delay),
        cell_fall: table(&|_, point, _| point.fall.delay),
        rise_transition: table(&|_, point, _| point.rise.transition),
        fall_transition: table(&|_, point, _| point.fall.transition),
        rise_power: table(&|i, point, load| point.rise.energy - quiet[i].high[1] - half_energy(load)),
        fall_power: table(&|i, point, load| point.fall.energy - quiet[i].low[1] - half_energy(load)),
    };

    // The clock's own edges with Q steady, at the least load
    let clock_power = vec![
        InputPower {
            when: format!("{}&{}", flop.data, flop.output),
            rise: curve(&clock_slews, quiet.iter().map(|edges| edges.high[0]).collect()),
            fall: curve(&clock_slews, quiet.iter().map(|edges| edges.high[1]).collect()),
        },
        InputPower {
            when: format!("!{}&!{}", flop.data, flop.output),
            rise: curve(&clock_slews, quiet.iter().map(|edges| edges.low[0]).collect()),
            fall: curve(&clock_slews, quiet.iter().map(|edges| edges.low[1]).collect()),
        },
    ];
    let mean = |values: Vec<f64>| values.iter().sum::<f64>() / values.len() as f64;
    let clock_capacitance = (mean(quiet.iter().map(|edges| edges.rise_charge).collect()) / vdd, mean(quiet.iter().map(|edges| edges.fall_charge).collect()) / vdd);

    // Data edges with the clock low, at every slew of the grid
    let mut data = Vec::new();
    for slew in &slews {
        let (edges, count) = flop::data_edges(session, dut, flop, *slew, loads[0], &leakage, vdd)?;
        transients += count;
        data.push(edges);
    }
    let data_power = InputPower {
        when: String::new(),
        rise: curve(&slews, data.iter().map(|edges| edges.rise_energy).collect()),
        fall: curve(&slews, data.iter().map(|edges| edges.fall_energy).collect()),
    };
    let data_capacitance = (mean(data.iter().map(|edges| edges.rise_charge).collect()) / vdd, mean(data.iter().map(|edges| edges.fall_charge).collect()) / vdd);

    // Setup and hold on three data slews by three clock slews, at the least load
    if rows.len() < 3 {
        return Err(Error::new(format!("{}: only {} clock slews capture, where the constraint tables need three", name, rows.len())));
    }
    let clock_picks = [0, (rows.len() - 1) / 2, rows.len() - 1];
    let data_slews: Vec<f64> = CONSTRAINT_DATA_SLEWS.iter().map(|index| slews[*index]).collect();
    let constraint_clocks: Vec<f64> = clock_picks.iter().map(|index| clock_slews[*index]).collect();
    let references: Vec<Reference> = clock_picks.iter().map(|index| Reference { rise: rows[*index][0].rise.delay, fall: rows[*index][0].fall.delay }).collect();
    let constraint_load = loads[0];
    let mut values = [[[0.0; 3]; 3]; 4];
    for clock in 0..3 {
        for datum in 0..3 {
            let mut seeds = [0.0; 4];
            let mut step = 0.0f64;
            for (slot, table) in values.iter().enumerate() {
                let (value, width) = seed(table, clock, datum);
                seeds[slot] = value;
                step = step.max(width);
            }
            let found = flop::constraints(session, dut, flop, data_slews[datum], constraint_clocks[clock], constraint_load, &seeds, step, &references[clock], vdd)?;
            transients += found.transients;
            for (slot, value) in found.values.iter().enumerate() {
                values[slot][clock][datum] = *value;
            }
        }
    }
    let constraint_table = |slot: usize| ConstraintTable {
        data_slews: data_slews.clone(),
        clock_slews: constraint_clocks.clone(),
        values: (0..3).map(|datum| (0..3).map(|clock| values[slot][clock][datum]).collect()).collect(),
    };
    let constraints = vec![
        Constraint { related: flop.clock.clone(), timing_type: "setup_rising".to_string(), rise: constraint_table(flop::SETUP_RISE), fall: constraint_table(flop::SETUP_FALL) },
        Constraint { related: flop.clock.clone(), timing_type: "hold_rising".to_string(), rise: constraint_table(flop::HOLD_RISE), fall: constraint_table(flop::HOLD_FALL) },
    ];

    // Pulse widths at the constraint tables' clock slews
    let mut pulses: Vec<flop::PulsePoint> = Vec::new();
    for (clock, slew) in constraint_clocks.iter().enumerate() {
        let ramp = slew / (bench::SLEW_HIGH - bench::SLEW_LOW);
        let (seeds, step) = match pulses.last() {
            None => ([ramp + FIRST_PULSE_S; 4], FIRST_STEP_S),
            Some(last) => {
                let shift = ramp - constraint_clocks[clock - 1] / (bench::SLEW_HIGH - bench::SLEW_LOW);
                (last.values.map(|value| value + shift), NEIGHBOUR_STEP_S)
            }
        };
        let found = flop::pulse_widths(session, dut, flop, *slew, constraint_load, &seeds, step, vdd)?;
        transients += found.transients;
        pulses.push(found);
    }
    let pulse = PulseWidth {
        high: curve(&constraint_clocks, pulses.iter().map(|point| point.high).collect()),
        low: curve(&constraint_clocks, pulses.iter().map(|point| point.low).collect()),
    };

    // Pins in the order of the ports
    for port in &job.cell.ports {
        if *port == flop.clock {
            cell.inputs.push(InputPin {
                name: port.clone(),
                rise_capacitance: clock_capacitance.0,
                fall_capacitance: clock_capacitance.1,
                max_transition: *clock_slews.last().expect("a clock slew works"),
                clock: true,
                power: clock_power.clone(),
                constraints: Vec::new(),
                pulse: Some(pulse.clone()),
            });
        } else if *port == flop.data {
            cell.inputs.push(InputPin {
                name: port.clone(),
                rise_capacitance: data_capacitance.0,
                fall_capacitance: data_capacitance.1,
                max_transition: *slews.last().expect("seven slews"),
                clock: false,
                power: vec![data_power.clone()],
                constraints: constraints.clone(),
                pulse: None,
            });
        }
    }
    cell.outputs.push(OutputPin {
        name: flop.output.clone(),
        function: storage.state.clone(),
        max_capacitance: *loads.last().expect("seven loads"),
        max_transition: *slews.last().expect("seven slews"),
        arcs: vec![arc],
    });
    cell.ff = Some(Ff { state: storage.state.clone(), inverted: storage.inverted.clone(), next_state: flop.data.clone(), clocked_on: flop.clock.clone() });
    Ok((transients, notes))
}

// ---------------------------------------------------------------------------
// Whole run
// ---------------------------------------------------------------------------

pub struct Options {
    pub limits:    PathBuf,
    pub corners:   Vec<String>,
    pub extracted: PathBuf,
    pub lef:       PathBuf,
    pub out:       PathBuf,
    pub runs:      PathBuf,
    pub workers:   usize,
    pub command:   String,
}

pub fn library(corner: &Corner, cells: Vec<liberty::Cell>, command: &str) -> liberty::Library {
    let (slews, loads) = grid("unit_1");
    let mut header = vec![
        format!("Generated by {}", command),
        format!("{} at corner {}: process {}, {} V, {} C", LIBRARY_NAME, corner.name, corner.process, corner.vdd, corner.temp),
        "Delay at 50 % of the supply, slew from 20 to 80 %, input driven by a straight ramp".to_string(),
        "Internal energy per edge: supply energy less leakage and half the load's C V^2; leakage at gmin 1e-15 from every source, 0 within 1 fW".to_string(),
    ];
    if cells.iter().any(|cell| cell.ff.is_some()) {
        header.extend(flop::header());
    }
    liberty::Library {
        name: format!("{}_{}", LIBRARY_NAME, corner.name),
        header,
        corner: corner.name.clone(),
        process: corner.process.clone(),
        vdd: corner.vdd,
        temperature: corner.temp,
        slews,
        loads,
        cells,
    }
}

pub fn run(cells: Vec<netlist::Cell>, options: &Options) -> Result<()> {
    let corners = pick_corners(&read_corners(&options.limits)?, &options.corners)?;
    let setup = Setup::kit()?;
    let jobs: Vec<Job> = cells.into_iter().map(|cell| job(cell, &options.extracted, &options.lef)).collect::<Result<_>>()?;
    let pairs: Vec<(usize, usize)> = (0..corners.len()).flat_map(|c| (0..jobs.len()).map(move |j| (c, j))).collect();
    let results = pool::run(&pairs, options.workers, &options.runs, |(c, j), folder| characterise(&setup, folder, &jobs[*j], &corners[*c]))?;

    let mut written = Vec::new();
    for (index, corner) in corners.iter().enumerate() {
        let mut cells = Vec::new();
        for ((c, _), result) in pairs.iter().zip(&results) {
            if *c != index {
                continue;
            }
            println!(
                "char: {:<14} {:<13} {:>4} transients {:>7.1} s CPU{}",
                result.cell.name,
                corner.name,
                result.transients,
                result.cpu_seconds,
                if result.transients > result.budget { format!("  over the budget of {}", result.budget) } else { String::new() }
            );
            for note in &result.notes {
                println!("char: {:<14} {:<13} {}", result.cell.name, corner.name, note);
            }
            cells.push(result.cell.clone());
        }
        let path = options.out.join("lib").join(&corner.name).join(format!("{}.lib", LIBRARY_NAME));
        crate::error::write_file(&path, liberty::write(&library(corner, cells, &options.command))?.as_bytes())?;
        println!("char: wrote {}", path.display());
        written.push((corner, path));
    }

    // Verilog from the typical corner's file
    match written.iter().find(|(corner, _)| corner.process == "tt") {
        Some((corner, path)) => {
            for job in &jobs {
                let text = super::verilog::write(&job.cell, path, &corner.name)?;
                let verilog = options.out.join("verilog").join(format!("{}.v", job.cell.name));
                crate::error::write_file(&verilog, text.as_bytes())?;
            }
            println!("char: wrote {} Verilog models from {}", jobs.len(), path.display());
        }
        None => println!("char: no tt corner in this run, so no Verilog is written"),
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str, text: &str) -> PathBuf {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("target/test-library");
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join(name);
        std::fs::write(&path, text).unwrap();
        path
    }

    const LIMITS: &str = "kind = \"cells\"\n[[corner]]\nname = \"tt_027C_1v80\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n\
        [[corner]]\nname = \"ss_125C_1v80\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = 125\n";

    #[test]
    fn reads_and_picks_the_locked_corners() {
        let corners = read_corners(&case("limits.toml", LIMITS)).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[1], Corner { name: "ss_125C_1v80".to_string(), process: "ss".to_string(), vdd: 1.8, temp: 125.0 });
        let picked = pick_corners(&corners, &["ss_125C_1v80".to_string()]).unwrap();
        assert_eq!(picked[0].name, "ss_125C_1v80");
        let error = pick_corners(&corners, &["nokit_corner".to_string()]).unwrap_err();
        assert!(error.message.contains("no corner nokit_corner"), "{}", error);

        assert!(read_corners(&case("none.toml", "kind = \"cells\"\n")).unwrap_err().message.contains("no [[corner]]"));
        assert!(read_corners(&case("process.toml", &LIMITS.replace("\"ss\"", "\"nokit\""))).unwrap_err().message.contains("process 'nokit'"));
        assert!(read_corners(&case("supply.toml", &LIMITS.replace("vdd = 1.8\ntemp = 27", "vdd = 0\ntemp = 27"))).is_err());
        assert!(read_corners(&case("garbled.toml", "[[corner]\nname = 1")).is_err());
        assert!(read_corners(Path::new("target/test-library/missing.toml")).is_err());
    }

    #[test]
    fn reads_area_and_drive() {
        let lef = case("cell.lef", "MACRO other\n  SIZE 9 BY 9 ;\nEND other\nMACRO yolt__inv_1\n  SIZE 1.380 BY 4.080 ;\nEND yolt__inv_1\n");
        assert!((lef_area(&lef, "yolt__inv_1").unwrap() - 5.6304).abs() < 1e-9);
        assert!(lef_area(&lef, "yolt__buf_2").unwrap_err().message.contains("no SIZE"));
        let garbled = case("garbled.lef", "MACRO yolt__inv_1\n  SIZE 1.38O BY 4.080 ;\n");
        assert!(lef_area(&garbled, "yolt__inv_1").unwrap_err().message.contains("cannot read"));
        assert_eq!(drive("yolt__inv_1"), 1.0);
        assert_eq!(drive("yolt__inv_4"), 4.0);
        assert_eq!(drive("yolt__tspcff"), 1.0);
        assert!((grid("yolt__buf_2").1[6] - 2.0 * 0.1813e-12).abs() < 1e-20);
    }

    fn characterised(source: &str, extracted: &str) -> Result<Characterised> {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cases = root.join("tests/cases/char");
        let runs = root.join("target/test-library").join(source.trim_end_matches(".sp"));
        let _ = std::fs::remove_dir_all(&runs);
        std::fs::create_dir_all(&runs).unwrap();
        let corner = Corner { name: "tt_027C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 27.0 };
        let job = job(netlist::read_cell(&cases.join(source))?, &cases.join(extracted), &cases.join("lef"))?;
        characterise(&Setup::kit()?, &runs, &job, &corner)
    }

    // A capture that fails where `fails` says, each point's value being its clock slew and load in picoseconds and
    // femtofarads
    fn rows(fails: impl Fn(usize, usize) -> bool) -> Result<(Vec<Vec<f64>>, Option<String>)> {
        let slews = [10e-12, 20e-12, 40e-12];
        let loads = [1e-15, 2e-15];
        capture_rows("yolt__dff_1", &slews, &loads, |slew, load, _| {
            let i = slews.iter().position(|known| *known == slew).unwrap();
            let j = loads.iter().position(|known| *known == load).unwrap();
            Ok(if fails(i, j) { Err("stores nothing".to_string()) } else { Ok(slew / 1e-12 + load / 1e-15) })
        })
    }

    #[test]
    fn clock_slews_stop_where_capture_fails_at_the_least_load() {
        let (found, note) = rows(|_, _| false).unwrap();
        assert_eq!(found, vec![vec![11.0, 12.0], vec![21.0, 22.0], vec![41.0, 42.0]]);
        assert_eq!(note, None);

        let (found, note) = rows(|i, _| i == 2).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(note.unwrap(), "clock slews stop at 0.0200 ns: at 0.0400 ns and 0.0010 pF stores nothing");
        let (found, _) = rows(|i, _| i >= 1).unwrap();
        assert_eq!(found.len(), 1);

        // a failure inside the range, past the least load, or at the fastest clock slew fails the run by name
        let error = rows(|i, j| i == 1 && j == 1).unwrap_err();
        assert_eq!(error.message, "yolt__dff_1: fails to capture at clock slew 0.0200 ns and load 0.0020 pF, inside the clock slews that work: stores nothing");
        let error = rows(|i, j| i == 0 && j == 1).unwrap_err();
        assert!(error.message.contains("fails to capture at clock slew 0.0100 ns and load 0.0020 pF, inside"), "{}", error);
        let error = rows(|i, _| i == 0).unwrap_err();
        assert!(error.message.contains("fails to capture at the fastest clock slew, 0.0100 ns"), "{}", error);
    }

    #[test]
    fn constraint_seeds_come_from_the_neighbours() {
        let values = [[10e-12, 30e-12, 0.0], [14e-12, 0.0, 0.0], [0.0; 3]];
        assert_eq!(seed(&values, 0, 0), (0.0, FIRST_STEP_S));
        assert_eq!(seed(&values, 0, 1), (10e-12, NEIGHBOUR_STEP_S));
        assert_eq!(seed(&values, 1, 0), (10e-12, NEIGHBOUR_STEP_S));
        // the previous clock slew moved by 20 ps between the first two data slews
        let (found, step) = seed(&values, 1, 1);
        assert!((found - 34e-12).abs() < 1e-18 && step == NEIGHBOUR_STEP_S, "{}", found);
        assert_eq!(seed(&values, 0, 2), (30e-12, NEIGHBOUR_STEP_S));
    }

    #[test]
    fn characterises_constant_outputs_without_arcs() {
        let found = characterised("conb_1.sp", "good").unwrap();
        assert_eq!(found.transients, 0);
        let cell = &found.cell;
        assert!(cell.inputs.is_empty());
        let outputs: Vec<(&str, &str, usize)> = cell.outputs.iter().map(|pin| (pin.name.as_str(), pin.function.as_str(), pin.arcs.len())).collect();
        assert_eq!(outputs, [("HI", "1", 0), ("LO", "0", 0)]);
        assert_eq!(cell.leakage.len(), 1);
        assert_eq!(cell.leakage[0].0, "");
        assert!((0.0..1e-12).contains(&cell.leakage[0].1), "{:?}", cell.leakage);
        assert_eq!(cell.pg_pins.len(), 4);
        assert!((cell.area - 1.84 * 4.08).abs() < 1e-9);
        assert_eq!(cell.comment, "HI = 1, LO = 0");
    }

    #[test]
    fn constants_that_the_devices_do_not_give_are_refused() {
        let error = characterised("swapped_constants.sp", "good").err().unwrap();
        assert!(error.message.contains("yolt__conb_1: output HI sits at 1.800 V with no input, where the function gives 0"), "{}", error);
    }

    fn outcome(found: flop::Captured) -> std::result::Result<CapturePoint, String> {
        match found.capture {
            Capture::Works(point) => Ok(point),
            Capture::Fails(reason) => Err(reason),
        }
    }

    // yolt__tspcff_1 before its output stage was gated by D: at ff 125 C a 1.5 ns clock edge that keeps Q at 0
    // pulses Q through mid-supply, while a 0.122 ns edge keeps it down.
    #[test]
    fn a_pulse_of_q_at_a_kept_clock_edge_ends_the_clock_slews() {
        const VDD: f64 = 1.8;
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let source = root.join("tests/cases/kept_edges/tspcff_1_ungated.sp");
        let runs = root.join("target/test-library/a_pulse_of_q_at_a_kept_clock_edge_ends_the_clock_slews");
        let _ = std::fs::remove_dir_all(&runs);
        std::fs::create_dir_all(&runs).unwrap();
        let cell = netlist::read_cell(&source).unwrap();
        let flop = Flop::of(&cell).unwrap();
        let dut = bench::read_extracted(&source, &cell.name, &cell.ports, "dut").unwrap();
        let circuit = bench::deck(std::slice::from_ref(&dut), VDD).unwrap();
        let mut session = Session::start(&Setup::kit().unwrap(), &runs, "tspcff_1_ungated_ff_125C", "ff", &circuit).unwrap();
        session.set_temperature(125.0).unwrap();
        let leakage = flop::StateLeakage::none();
        let (slews, loads) = grid(&cell.name);
        let (fast, slow, least) = (slews[3], slews[6], loads[0]);
        assert!((fast - 0.122e-9).abs() < 1e-18 && (slow - 1.5e-9).abs() < 1e-18 && (least - 0.5e-15).abs() < 1e-24);

        // Quiet capture at the least load
        let reason = outcome(flop::capture(&mut session, &dut, &flop, slow, least, true, &leakage, VDD).unwrap()).unwrap_err();
        println!("{} at a clock slew of {:.3} ns: {}", cell.name, slow / 1e-9, reason);
        let (level, cycle) = reason
            .strip_prefix("output Q reaches ")
            .and_then(|rest| rest.split_once(" V in the clock cycle at "))
            .unwrap_or_else(|| panic!("{}", reason));
        assert!(cycle.ends_with(" ps, which stores 0 again"), "{}", reason);
        assert!(level.parse::<f64>().unwrap() > bench::DELAY_SHARE * VDD, "{}", reason);
        let point = outcome(flop::capture(&mut session, &dut, &flop, fast, least, true, &leakage, VDD).unwrap()).unwrap();
        assert!(point.quiet.is_some());

        // Rows as characterise_ff takes them: the slow slew ends the table, and CLK keeps the fast one
        let tried = [fast, slow];
        let (rows, note) = capture_rows(&cell.name, &tried, &loads[..1], |slew, load, first| {
            Ok(outcome(flop::capture(&mut session, &dut, &flop, slew, load, first, &leakage, VDD)?))
        })
        .unwrap();
        assert_eq!(rows.len(), 1);
        assert_eq!(tried[..rows.len()].last(), Some(&fast));
        let note = note.unwrap();
        assert!(note.starts_with("clock slews stop at 0.1220 ns: at 1.5000 ns and 0.0005 pF output Q reaches "), "{}", note);
        assert!(note.ends_with(" ps, which stores 0 again"), "{}", note);

        // The same failure at the fastest clock slew
        let error = capture_rows(&cell.name, &[slow], &loads[..1], |slew, load, first| {
            Ok(outcome(flop::capture(&mut session, &dut, &flop, slew, load, first, &leakage, VDD)?))
        })
        .unwrap_err();
        assert!(error.message.starts_with("yolt__tspcff_1: fails to capture at the fastest clock slew, 1.5000 ns, and load 0.0005 pF: output Q reaches "), "{}", error);
        assert!(error.message.ends_with(" ps, which stores 0 again"), "{}", error);

        // The runs were at 125 C
        let printed = session.run("rusage temp").unwrap();
        assert!(printed.iter().any(|line| line.trim() == "Operating temperature = 125"), "{:?}", printed);
        session.finish().unwrap();
    }
}
