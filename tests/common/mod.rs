use std::fs;
use std::path::Path;
use std::process::Command;

use kabquadsizer::gmid;

/// Runs a deck in a fresh folder with one ngspice thread, and returns its log. A failed run, or a
/// log with an error line, fails the test.
pub fn ngspice(folder: &Path, deck: &str) -> String {
    let _ = fs::remove_dir_all(folder);
    fs::create_dir_all(folder).unwrap();
    fs::write(folder.join("deck.spice"), deck).unwrap();
    // the folder's own init keeps a user's ~/.spiceinit out, and sets the kit's compatibility mode
    fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\n").unwrap();
    let result = Command::new("ngspice")
        .args(["-b", "deck.spice"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH");
    let log = String::from_utf8_lossy(&result.stdout).to_string() + &String::from_utf8_lossy(&result.stderr);
    assert!(result.status.success(), "{log}");
    gmid::check_log(&folder.join("deck.spice"), &log).unwrap();
    log
}
