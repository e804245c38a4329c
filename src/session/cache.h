#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

#include "session/job.h"

namespace cuvol::session {

std::string hash_text(const std::string& text);
std::string hash_file(const std::filesystem::path& path);
std::vector<std::filesystem::path> included_files(const std::string& deck);

struct KeyContext {
    std::string ngspice_version;
    std::string osdi_hash;
};

std::string cache_key(const Job& job, double max_step, const KeyContext& context);

class Cache {
public:
    explicit Cache(std::filesystem::path folder);

    std::optional<Result> load(const std::string& key) const;
    void store(const std::string& key, const Result& result) const;
    std::filesystem::path entry(const std::string& key) const;

private:
    std::filesystem::path folder_;
};

}
