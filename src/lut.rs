use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::thread;

use crate::gmid::{self, Kit, LutError};
use crate::layout::mos::MosKind;
use crate::ron;
use crate::spec::corners::Corner;

/// What one run of the sweep measures: a device's gm/ID table or the unit tgate's on-resistance.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Subject {
    Device(MosKind),
    Tgate,
}

impl Subject {
    fn name(self) -> String {
        match self {
            Subject::Device(kind) => kind.to_string(),
            Subject::Tgate => "tgate".to_string(),
        }
    }

    fn table_name(self, corner: &str) -> String {
        match self {
            Subject::Device(kind) => gmid::table_name(kind, corner),
            Subject::Tgate => ron::table_name(corner),
        }
    }

    /// The rendered table of one corner.
    fn sweep(self, corner: &Corner, kit: &Kit, folder: &Path, ngspice: &Path) -> Result<String, LutError> {
        match self {
            Subject::Device(kind) => gmid::sweep_device(kind, corner, kit, folder, ngspice).map(|table| table.render()),
            Subject::Tgate => ron::sweep(corner, kit, folder, ngspice).map(|table| table.render()),
        }
    }
}

/// Sweeps both devices and the unit tgate at every corner, one ngspice process each and up to
/// `jobs` at once, and writes their tables into `out`. When any sweep fails, everything this run wrote is removed.
pub fn sweep_all(
    corners: &[Corner],
    kit: &Kit,
    out: &Path,
    jobs: usize,
    ngspice: &Path,
) -> Result<Vec<PathBuf>, LutError> {
    let runs = out.join("run");
    let out_existed = out.exists();
    let runs_existed = runs.exists();
    let subjects = gmid::DEVICES.map(Subject::Device).into_iter().chain([Subject::Tgate]);
    let tasks: Vec<(Subject, &Corner, PathBuf)> = corners
        .iter()
        .flat_map(|corner| {
            let runs = &runs;
            subjects.clone().map(move |subject| {
                (
                    subject,
                    corner,
                    runs.join(format!("{}_{}", subject.name(), corner.name)),
                )
            })
        })
        .collect();

    let discard = |written: &[PathBuf]| {
        for path in written {
            let _ = fs::remove_file(path);
        }
        for (_, _, folder) in &tasks {
            let _ = fs::remove_dir_all(folder);
        }
        if !runs_existed {
            let _ = fs::remove_dir_all(&runs);
        }
        if !out_existed {
            let _ = fs::remove_dir_all(out);
        }
    };

    // each worker renders its table into a temporary file, and only a full set is moved into place
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    type Written = Result<(PathBuf, PathBuf), LutError>;
    let results: Mutex<Vec<Option<Written>>> = Mutex::new(tasks.iter().map(|_| None).collect());
    thread::scope(|scope| {
        for _ in 0..jobs.clamp(1, tasks.len().max(1)) {
            scope.spawn(|| {
                while !failed.load(Ordering::SeqCst) {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some((subject, corner, folder)) = tasks.get(index) else {
                        break;
                    };
                    let result = subject.sweep(corner, kit, folder, ngspice).and_then(|text| {
                        let path = out.join(subject.table_name(&corner.name));
                        let temporary = path.with_extension(format!("tmp{}", std::process::id()));
                        fs::write(&temporary, text)
                            .map_err(|error| LutError::at(&temporary, format!("cannot be written ({error})")))?;
                        Ok((temporary, path))
                    });
                    if result.is_err() {
                        failed.store(true, Ordering::SeqCst);
                    }
                    results.lock().expect("no worker panicked")[index] = Some(result);
                }
            });
        }
    });

    let results = results.into_inner().expect("no worker panicked");
    let mut written: Vec<PathBuf> = results
        .iter()
        .filter_map(|result| result.as_ref()?.as_ref().ok())
        .map(|(temporary, _)| temporary.clone())
        .collect();
    if let Some(Err(error)) = results.iter().flatten().find(|result| result.is_err()) {
        discard(&written);
        return Err(error.clone());
    }
    if written.len() != tasks.len() {
        discard(&written);
        return Err(LutError::at(out, "not every sweep ran"));
    }

    let mut tables = Vec::with_capacity(tasks.len());
    for (temporary, path) in results.into_iter().flatten().flatten() {
        if let Err(error) = fs::rename(&temporary, &path) {
            written.extend(tables);
            discard(&written);
            return Err(LutError::at(&path, format!("cannot be written ({error})")));
        }
        tables.push(path);
    }
    Ok(tables)
}
