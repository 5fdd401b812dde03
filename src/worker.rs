//! libngspice worker

use crate::engine::{Answer, Request};
use crate::measure::{split_measures, version_line};
use anyhow::{bail, Context, Result};
use libloading::Library;
use std::ffi::{c_char, c_int, c_void, CStr, CString};
use std::io::{BufRead, Read, Write};
use std::os::fd::{FromRawFd, OwnedFd};
use std::path::Path;
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;

/// Exit status of a worker whose ngspice asked to exit, or whose fork died
pub const DEAD_STATUS: i32 = 3;

type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
type ControlledExit = unsafe extern "C" fn(c_int, bool, bool, c_int, *mut c_void) -> c_int;
type SendData = unsafe extern "C" fn(*mut c_void, c_int, c_int, *mut c_void) -> c_int;
type SendInitData = unsafe extern "C" fn(*mut c_void, c_int, *mut c_void) -> c_int;
type BgThreadRunning = unsafe extern "C" fn(bool, c_int, *mut c_void) -> c_int;
type InitFn = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BgThreadRunning>,
    *mut c_void,
) -> c_int;
type CommandFn = unsafe extern "C" fn(*mut c_char) -> c_int;
type CircFn = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
type VecInfoFn = unsafe extern "C" fn(*mut c_char) -> *mut VectorInfo;

/// `vector_info` of sharedspice.h
#[repr(C)]
struct VectorInfo {
    v_name: *mut c_char,
    v_type: c_int,
    v_flags: i16,
    v_realdata: *mut f64,
    v_compdata: *mut c_void,
    v_length: c_int,
}

/// Output text of ngspice since the last take
static LOG: Mutex<String> = Mutex::new(String::new());
/// Set by ngspice's ControlledExit: the library must not be used again
static EXITED: AtomicBool = AtomicBool::new(false);

unsafe extern "C" fn send_char(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if text.is_null() {
        return 0;
    }
    let line = CStr::from_ptr(text).to_string_lossy();
    // Drop the stream name that the library puts before each line
    let line = line.strip_prefix("stdout ").or_else(|| line.strip_prefix("stderr ")).unwrap_or(&line);
    if let Ok(mut log) = LOG.lock() {
        log.push_str(line);
        log.push('\n');
    }
    0
}

unsafe extern "C" fn send_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn controlled_exit(status: c_int, _unload: bool, quit: bool, _id: c_int, _user: *mut c_void) -> c_int {
    EXITED.store(true, Ordering::SeqCst);
    if let Ok(mut log) = LOG.lock() {
        log.push_str(&format!("moat-watch worker: ngspice asked to exit (status {status}, quit {quit})\n"));
    }
    0
}

unsafe extern "C" fn send_data(_v: *mut c_void, _n: c_int, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn send_init_data(_v: *mut c_void, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn bg_thread_running(_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

fn take_log() -> String {
    std::mem::take(&mut *LOG.lock().unwrap_or_else(|e| e.into_inner()))
}

/// The loaded library and the entry points the worker calls.
struct Ngspice {
    _library: Library,
    command: CommandFn,
    circ: CircFn,
    vec_info: VecInfoFn,
}

impl Ngspice {
    /// Load the library and register the callbacks.
    ///
    /// ngspice reads the .spiceinit of the worker's folder as it starts, which loads the
    /// model as it does for the batch engine. (`ngSpice_nospiceinit` crashed ngspice 45
    /// when called before `ngSpice_Init`, as its header says to.)
    fn load(name: &str) -> Result<Ngspice> {
        // SAFETY: loading runs the library's initialisers; libngspice has no unsound ones
        let library = unsafe { Library::new(name) }.map_err(|e| anyhow::anyhow!("{e}"))?;
        // SAFETY: the types are those of sharedspice.h
        let (init, command, circ, vec_info) = unsafe {
            (
                *library.get::<InitFn>(b"ngSpice_Init\0")?,
                *library.get::<CommandFn>(b"ngSpice_Command\0")?,
                *library.get::<CircFn>(b"ngSpice_Circ\0")?,
                *library.get::<VecInfoFn>(b"ngGet_Vec_Info\0")?,
            )
        };
        let ngspice = Ngspice { _library: library, command, circ, vec_info };
        // SAFETY: called once, before any other entry point, with callbacks that live as long as the process
        unsafe {
            init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                Some(send_data),
                Some(send_init_data),
                Some(bg_thread_running),
                std::ptr::null_mut(),
            );
        }
        let log = take_log();
        if let Some(line) = log.lines().find(|l| crate::measure::is_problem(l)) {
            bail!("ngspice started with: {line}");
        }
        ngspice.run("set num_threads=1")?;
        take_log();
        Ok(ngspice)
    }

    /// Send one command; fail when ngspice rejects it or asked to exit.
    fn run(&self, command: &str) -> Result<()> {
        let text = CString::new(command).context("a command holds a NUL byte")?;
        // SAFETY: the library copies the command and does not keep the pointer
        let status = unsafe { (self.command)(text.as_ptr() as *mut c_char) };
        if EXITED.load(Ordering::SeqCst) {
            bail!("ngspice asked to exit on `{command}`");
        }
        if status != 0 {
            bail!("ngspice rejected `{command}` (status {status})");
        }
        Ok(())
    }

    /// Load a circuit from its lines.
    fn load_circuit(&self, lines: &[&str]) -> Result<()> {
        let owned: Vec<CString> = lines.iter().map(|l| CString::new(*l)).collect::<Result<_, _>>().context("a deck line holds a NUL byte")?;
        let mut pointers: Vec<*mut c_char> = owned.iter().map(|l| l.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        // SAFETY: a NULL-terminated array of lines that outlive the call; the library copies them
        let status = unsafe { (self.circ)(pointers.as_mut_ptr()) };
        if EXITED.load(Ordering::SeqCst) {
            bail!("ngspice asked to exit while loading the deck");
        }
        if status != 0 {
            bail!("ngspice did not load the deck (status {status})");
        }
        Ok(())
    }

    /// Last two values of a real vector of the current plot, the earlier first.
    fn last_two(&self, name: &str) -> Result<[f64; 2]> {
        let text = CString::new(name)?;
        // SAFETY: the returned struct belongs to the library and is read before the next command
        unsafe {
            let info = (self.vec_info)(text.as_ptr() as *mut c_char);
            if info.is_null() || (*info).v_realdata.is_null() || (*info).v_length < 2 {
                bail!("ngspice has no vector {name} of two points");
            }
            let end = (*info).v_length as usize;
            Ok([*(*info).v_realdata.add(end - 2), *(*info).v_realdata.add(end - 1)])
        }
    }
}

/// What ngspice prints when `stop when` pauses a run; not an error
const PAUSE_NOTICE: [&str; 2] = ["doAnalyses: pause requested", "run simulation interrupted"];

/// Serve requests on standard input until it closes.
pub fn serve(library: &str) -> Result<()> {
    // Answer on a copy of standard output, and send anything ngspice prints itself to standard error
    // SAFETY: plain descriptor calls on descriptors this process owns
    let answers = unsafe {
        let copy = libc::dup(1);
        anyhow::ensure!(copy >= 0 && libc::dup2(2, 1) >= 0, "cannot set up the answer stream");
        std::fs::File::from_raw_fd(copy)
    };
    let mut answers = std::io::LineWriter::new(answers);
    let mut say = |answer: &Answer| -> Result<()> {
        let line = serde_json::to_string(answer)?;
        writeln!(answers, "{line}").context("cannot answer the pool")
    };

    let ngspice = match Ngspice::load(library) {
        Ok(n) => n,
        Err(e) => {
            say(&Answer::Failed { error: format!("{e:#}"), log: take_log() })?;
            return Err(e);
        }
    };
    // Say which ngspice the library is, for the pool to hold against the one the tables record
    ngspice.run("version -s")?;
    let printed = take_log();
    let Some(version) = version_line(&printed) else {
        bail!("{library} printed no version for `version -s`: {printed}");
    };
    say(&Answer::Ready { library: library.to_string(), version })?;

    // Key of the base deck that the library holds paused
    let mut paused: Option<String> = None;
    for line in std::io::stdin().lock().lines() {
        let request: Request = serde_json::from_str(&line?).context("garbled request")?;
        if paused.as_ref() != Some(&request.key) {
            if paused.take().is_some() {
                // Free the last entry's circuit and its plot
                ngspice.run("remcirc")?;
                ngspice.run("destroy all")?;
            }
            match pause(&ngspice, &request) {
                Ok(()) => paused = Some(request.key.clone()),
                Err(e) if EXITED.load(Ordering::SeqCst) => return Err(e),
                Err(e) => {
                    say(&Answer::Failed { error: format!("{e:#}"), log: take_log() })?;
                    // Load the next request's deck afresh
                    ngspice.run("remcirc").ok();
                    ngspice.run("destroy all").ok();
                    continue;
                }
            }
        }
        let log = fork(&ngspice, &request)?;
        say(&Answer::Done { log })?;
    }
    Ok(())
}

/// Load the base deck and run it to the pause, which must land between the pause time and the strike.
fn pause(ngspice: &Ngspice, request: &Request) -> Result<()> {
    take_log();
    let (lines, _) = split_measures(&request.deck);
    ngspice.load_circuit(&lines)?;
    ngspice.run(&format!("stop when time > {}p", request.pause_ps))?;
    ngspice.run("run")?;
    let log = take_log();
    let notice = |l: &str| PAUSE_NOTICE.contains(&l.trim());
    if let Some(line) = log.lines().find(|l| !notice(l) && crate::measure::is_problem(l)) {
        bail!("the run to the pause failed: {line}");
    }
    let [before, at] = ngspice.last_two("time")?;
    match pause_refusal(request.pause_ps, request.strike_ps, before * 1e12, at * 1e12) {
        Some(why) => bail!(why),
        None => Ok(()),
    }
}

/// Say why a run that paused at `at_ps`, after a time step from `before_ps`, can't be forked, or None
/// where it paused after the pause time and before the strike.
///
/// A pause at the strike is refused too: resumed from there, ngspice 45 stopped every zero-charge fork
/// of DHLx1 at tt with "Timestep too small". Only a step at least as long as the time between the pause
/// and the strike can reach the strike without a point in between, and the deck's maxstep bounds every
/// step, so such a step names maxstep.
fn pause_refusal(pause_ps: f64, strike_ps: f64, before_ps: f64, at_ps: f64) -> Option<String> {
    if at_ps > pause_ps && at_ps < strike_ps {
        return None;
    }
    let ps = |v: f64| format!("{}", (v * 1e6).round() / 1e6);
    let (step, gap) = (at_ps - before_ps, strike_ps - pause_ps);
    let mut why = format!(
        "the run did not pause between {} and {} ps, but at {} ps after a time step of {} ps",
        ps(pause_ps),
        ps(strike_ps),
        ps(at_ps),
        ps(step)
    );
    if step >= gap {
        why.push_str(&format!(
            "; maxstep is too coarse for the shared engine, which pauses {} ps before the strike: give maxstep_ps below {}, or run with --engine batch",
            ps(gap),
            ps(gap)
        ));
    }
    Some(why)
}

/// Fork the paused run, finish it in the child with the request's commands, and return the child's log.
///
/// Hazard: fork is safe here only because the process has one thread. ngspice runs synchronously
/// (never `bg_run`), with `num_threads=1`, and the pool starts the worker with `OMP_NUM_THREADS=1`.
fn fork(ngspice: &Ngspice, request: &Request) -> Result<String> {
    let mut ends = [0; 2];
    // SAFETY: plain descriptor calls; the child only calls the library and _exit
    unsafe {
        anyhow::ensure!(libc::pipe(ends.as_mut_ptr()) == 0, "cannot make a pipe");
        let (read_end, write_end) = (OwnedFd::from_raw_fd(ends[0]), OwnedFd::from_raw_fd(ends[1]));
        match libc::fork() {
            -1 => bail!("cannot fork"),
            0 => {
                drop(read_end);
                let status = finish(ngspice, request, write_end);
                libc::_exit(status);
            }
            child => {
                drop(write_end);
                let mut text = String::new();
                let read = std::fs::File::from(read_end).read_to_string(&mut text);
                let mut status = 0;
                libc::waitpid(child, &mut status, 0);
                if !libc::WIFEXITED(status) || libc::WEXITSTATUS(status) != 0 {
                    eprintln!("moat-watch worker: the fork of {} died (wait status {status})", request.label);
                    std::process::exit(DEAD_STATUS);
                }
                read.context("cannot read the fork's answer")?;
                Ok(text)
            }
        }
    }
}

/// Body of the child: alter the strike, resume, measure, and write the log to the pipe.
fn finish(ngspice: &Ngspice, request: &Request, pipe: OwnedFd) -> c_int {
    take_log();
    let commands = request.commands.iter().map(String::as_str).chain(["delete all", "resume"]);
    let mut refused = None;
    for command in commands.chain(request.measures.iter().map(String::as_str)) {
        if let Err(e) = ngspice.run(command) {
            if EXITED.load(Ordering::SeqCst) {
                return DEAD_STATUS;
            }
            refused = Some(e);
            break;
        }
    }
    // Hazard: ngspice prints no error for some refused commands, so say it in the log, which the pool checks
    let mut log = take_log();
    if let Some(e) = refused {
        log.push_str(&format!("Error: moat-watch worker: {e}\n"));
    }
    let mut pipe = std::fs::File::from(pipe);
    match pipe.write_all(log.as_bytes()) {
        Ok(()) => 0,
        Err(_) => DEAD_STATUS,
    }
}

/// Entry point of `moat-watch worker`, run in a pool worker's folder.
pub fn main(library: Option<&Path>) -> Result<()> {
    let name = library.map_or(crate::engine::SYSTEM_LIBRARY.to_string(), |p| p.display().to_string());
    serve(&name)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_pause_must_lie_after_the_pause_time_and_before_the_strike() {
        assert_eq!(pause_refusal(598.0, 600.0, 598.5, 599.2), None);
        assert_eq!(pause_refusal(598.0, 600.0, 597.9, 598.000001), None);
        assert_eq!(pause_refusal(598.0, 600.0, 598.2, 599.999999), None);

        // Just past each end
        for (before, at) in [(597.0, 598.0), (598.4, 600.0), (598.0, 600.0)] {
            let why = pause_refusal(598.0, 600.0, before, at).unwrap_or_else(|| panic!("a pause at {at} ps is refused"));
            eprintln!("pause at {at} ps after a step from {before} ps: {why}");
            assert!(why.starts_with(&format!("the run did not pause between 598 and 600 ps, but at {at} ps")), "{why}");
        }
    }

    #[test]
    fn a_step_over_the_pause_names_the_max_step() {
        let why = pause_refusal(598.0, 600.0, 580.0, 600.0000000000001).unwrap();
        eprintln!("{why}");
        assert_eq!(
            why,
            "the run did not pause between 598 and 600 ps, but at 600 ps after a time step of 20 ps; maxstep is too coarse for the shared engine, \
             which pauses 2 ps before the strike: give maxstep_ps below 2, or run with --engine batch"
        );

        // A step of exactly the gap names it, one just shorter does not
        assert!(pause_refusal(598.0, 600.0, 598.0, 600.0).unwrap().contains("maxstep is too coarse"));
        let short = pause_refusal(598.0, 600.0, 598.01, 600.0).unwrap();
        assert!(short.ends_with("after a time step of 1.99 ps"), "{short}");
    }
}
